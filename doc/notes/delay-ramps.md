# Delay ramps in the clocking logic

To save sharpening inverters we first fed the rppd and MIM delay nodes straight into the gates that use them. It failed in two ways:

- The DMP NAND3 saw two slow ramps at once (start and end delays, both near mid-rail), and its three-high NMOS stack never pulled DMPN below the parallel PMOS. DMP did not rise at ss_cold and rose only partly at tt.
- TRKB and SELA followed the delayed BANK ramp and took 400 ps to rise at tt.

Each delay node of the dump window now drives one small inverter. The bank make delay and the strobe come from gate delays alone, which removed the two bank delays and the strobe's dependence on them.
