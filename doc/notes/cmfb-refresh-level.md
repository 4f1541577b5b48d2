# Refresh level of the CMFB

The switched-capacitor CMFB holds the output common mode at VCM plus the difference between the control voltage that the OTA needs and the refresh level PBS. With PBS taken from a plain diode at 10 uA, the control voltage sat 15 to 17 mV away from PBS at tt and ss_cold. The mirrors for the sinks, the tail and the sources each ran at a drain voltage far from the OTA's, and their errors did not cancel.

PBS now comes from a half-circuit replica in the bias cell. It has one finger each of the tail, the input pair (gate at VCMI), the sink, both cascodes and the controlled source, and the controlled source is diode-connected through its cascode. The replica carries the same current balance as one OTA half, and the control voltage now lands within 1 mV of PBS at tt and ff_hot and within 4 mV at ss_cold with the input common mode at 0.40 V.
