# CMFB start-up error

The start-up bench at tt left the output common mode 24 mV above VDD/2 in the case that starts from the low rail, and the error was still rising at 1 us after the ramp. The case from the high rail read 3 to 4 mV at the same instant.

We first took this for slow refresh and widened the refresh switches four times. The error grew to 70 and 80 mV, so the switch charge and not the refresh rate sets where the loop settles. Each window the transmission gates put a fixed charge on Cs and on the control node, and a refresh removes only part of it. Raising Cs from 100 to 200 fF with the small switches changed nothing measurable.

The refresh switches are back to 1 um and 2 um, and the row is still missed. The errors are 25 mV at tt, 169 mV at ss_cold and 69 mV at ff_hot. At ss_cold both starting cases land on the same 169 mV, so the loop has settled there, and the mid-rail transmission gates at 1.08 V and -40 C barely conduct during the short CM1 pulse. Dummy half-switches on the control side, bottom-plate switching of Cs, or a larger Cc with Cs are the next things to try.
