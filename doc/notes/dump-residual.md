# Dump residual

With 10 um dump switches the integrator kept 21 % of its output after a 0.6 ns dump at ss_cold (103 mV left of 0.48 V). The discharge path of the two feedback capacitors runs through both switches in series, and 1.1 pF at the slow corner with about 200 ohm gave a time constant near 0.25 ns.

The summing-node switch is now 40 um and the output switch 30 um, with half-size dummies on the summing nodes. The residual at the end of chip 0 fell to 2.8, 7.0 and 15.5 mV for starting values of 0.1, 0.25 and 0.5 V, with the bank starting from zero.

This still misses the target of 0.4 mV. What remains is set by the bank, whose 1 pF per side reaches the output switch only through its own 150 ohm switch, about 0.17 ns of differential time constant by itself. A bank holding the opposite sample leaves 90 mV with the 10 um switches. Clearing the bank needs a lower bank switch resistance, a longer dump, or a short across the bank capacitors themselves.
