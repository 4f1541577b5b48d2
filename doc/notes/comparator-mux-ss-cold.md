# Comparator bank mux at ss_cold

Minimum-length transmission gates (NMOS 4/0.13, PMOS 8/0.13) hardly conduct at 0.45 to 0.55 V at ss_cold. The pair gates settled only a few percent in the 0.25 ns before the strobe, the strobe then lifted the floating inputs by up to 0.14 V through the pair, and a 10 uV decision took 18 ns.

In this kit a longer device has the lower threshold (reverse short-channel effect), so the mux now uses L 0.3 with NMOS 12 um and PMOS 24 um. The decisions are right and take 2.8 ns at ss_cold, but the comparator input still reaches only 54 % of the bank differential at the strobe at ss_cold (77 % at tt). That fraction divided the comparator offset when it was referred to the bank. The mux now joins the tracking bank at chip 16 (see the note Comparator strobe against the bank select), so it has 15 chips to settle before the hold edge and its speed at the strobe no longer matters.
