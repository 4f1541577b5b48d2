# DAC bit weights

The first DAC drew each bit as one PMOS of width 2^b times the unit at the same length. The step from code 31 to code 32 came out negative at typical, a DNL of 1.9 LSB, because the narrow unit device carries more current per micron than the 16 um wide MSB device.

Each bit is now one instance with one 0.5 um finger for each unit (ng = 2^b), so every finger has the unit width. The nominal DNL fell to below 0.01 LSB at tt, ss_cold and ff_hot, and to 0.11 LSB or less in five fixed-seed mismatch runs at typical. The half units of the centering source keep the unit finger and double the length for the same reason.
