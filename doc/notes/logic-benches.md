# Trim logic benches

The logic_rtl testbench runs trim_sar in Icarus against cases that the reference model of the search writes at run time, and logic_flow takes the same RTL through the stock OpenROAD flow and reruns part of the testbench on the routed netlist with an SDF from OpenSTA. The RTL needed no change. We met four failures on the way, all in the benches or in what they assumed.

## Unknown values read everywhere

The first run counted 16183 unknown outputs and failed every case, although each code was right at the first decision. Icarus 13 returns 1 for `$isunknown` of a concatenation such as `{trim, cal}` even when every bit is known, while the same call on each part alone returns 0. The channel model therefore saw every window as undefined, drove DEC to X and poisoned the search. The testbench now tests a reduction XOR against `1'bx`, which reads right in both cases.

## SDF that Icarus could not read

OpenSTA writes operating conditions as `1.080::1.080`, with no typical value, and a COND entry beside most IOPATHs of the combinational cells. Icarus stopped at both (syntax errors and "chosen value not defined"). The first gate-level run reported no failures with 136 annotation errors in its log, and the next, with the interconnect read but the cells only partly annotated, failed cases that the RTL passes. A script now drops those header lines and every COND entry, keeping the plain IOPATH that OpenSTA writes for the same pin pair, and the netlist is compiled with `-gspecify -ginterconnect -Tmax`. The run is voided when Icarus reports any SDF error, or when no output moves later than 0.1 ns after READY. The routed design then read 0.85 ns from READY to its last output.

## Release next to a DUMP edge at gate level

With RST_N released 0.125 ns before a DUMP edge, the routed netlist took the release one window later than the RTL and every later check of that case failed. This is the synchroniser doing its job. The release is inside the recovery time of armed (0.21 ns at the slow corner, behind the input buffer), where either DUMP edge is a correct answer. The gate-level cases keep their releases at least 1 ns from a DUMP edge, and the RTL sweep keeps its 0.125 ns points, where Icarus gives a defined answer.

## Calibration time

DONE rises with the READY edge of the sixth window after the GATE edge that releases the search. Released just before a DUMP edge, the search is done 6 windows plus 4.1 ns later, and released just after one, a full window later. The sweep of 128 release times read 6.132 to 7.124 periods, so a lower bound of 6.2 periods would fail a correct design. The testbench requires DONE at that exact READY edge, within 8 periods of the release and no earlier than 6 periods.
