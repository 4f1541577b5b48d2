# Comparator strobe against the bank select

With the clocking cell in front of the comparator, STB reaches the comparator 0 to 45 ps before SELA or SELB at every corner (SEL at 0.45 to 0.50 ns after the BANK port edge at tt, 0.72 to 0.77 ns at ss_cold). The StrongARM therefore starts while its inputs are still shorted, and the input difference at the strobe is 0 to 35 % of the bank difference.

The transmission-gate mux is also slow at ss_cold. With the StrongARM running, the input reaches 49 % of a 0.4 V bank difference 0.3 ns after SEL and 88 % after 0.8 ns (84 % and 99.8 % at tt). The decisions are right because the pair keeps integrating while the mux settles, but the offset referred to the bank is not defined by the pair alone.

This is open. The strobe must follow the select by the mux settling time, or the mux must settle within the time between them.
