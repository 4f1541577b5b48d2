# DAC collectors

The DAC now steers each binary source with one switch pair to a P or an N collector, and the common-mode sinks sit on the collectors, so only four GATE switches connect the collectors to SP, SN or the dummy node. This cut the cell from 171 to 53 devices.

The first version opened the dummy switches one inverter before the summing-node switches closed. The floating collectors were pulled down by the sinks and by the charge of the opening dummy switch, and the source drains behind the bit switches then recovered through a 2 um summing-node switch. Code 0 settled to within 50 nA 0.78 ns after the GATE edge at ss_cold.

The dummy switches now take a third inverter, so at the rising edge the collectors reach the summing nodes before they leave the dummy node. The summing-node switches are 6 um, the upper bit switches grow with the bit current, and the dummy diode sits within about 10 mV of the summing-node level. Code 0 then settles in 0.57 ns at ss_cold, still 0.07 ns over the 0.5 ns target.
