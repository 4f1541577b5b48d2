# CMFB operating point in the channel benches

The first channel runs held only 0.39 V differential peak-to-peak at tt against 0.8 V. The OTA outputs sat near 0.08 V and crept up by 1 to 3 mV a window. The switched-capacitor CMFB has no DC path to its control node, so the operating point put the control node wherever the solver left it (0.90 to 0.94 V), and the outputs started at the bottom rail. The start-up bench did not show this, because it starts from the rails by design and allows 1 us.

The channel benches now hold the output common mode at VDD/2 with an ideal servo on the control node while the operating point is found, and release it at 1 ps. The switched capacitors then start charged to their settled values. The start from a supply ramp stays with the startup bench, and the channel needs RST_N low for 1 us after the supply is in range for the same reason.
