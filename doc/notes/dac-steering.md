# DAC current steering

The first steering stack put a GATE switch and a bit switch in series. With GATE low the node between them sat at the summing-node level and had to rise by about 0.35 V on the source current when GATE rose, which took up to 3 ns on the 100 nA bits.

A single level of PMOS switches with their gates at VSS still left each source drain floating between the dump switch opening and the output switch closing, and the dump switch charge pulled it down by up to 0.13 V.

The next version steered each source by one NMOS switch in triode to SP, SN or the dummy node, so the drain followed the destination. The dump switch of each source was driven by a NOR of its two output switch gates, so it opened only after one of them had closed. The current then settled to within 50 nA (a quarter LSB) 0.46 ns after the GATE edge at tt and 0.55 ns at ss_cold, against the 0.5 ns target. That version needed 171 devices and was replaced by the collector structure of the note DAC collectors.
