# OTA gain

The OTA gain is 47.8 to 49.7 dB against a target of 55 dB. The folding node limits it. At ss_cold the NMOS side gives about 60 kohm, of which the sink output conductance is the larger part, and the PMOS side about 240 kohm.

Three longer-device variants were simulated at ss_cold and ff_hot, with the replica devices in the bias cell scaled to match:

| Change | Added gain | Phase margin | Problem |
|---|---|---|---|
| sinks L 2 um, NMOS cascodes L 1 um, PMOS cascodes L 0.3 um | 2.0 to 2.7 dB | 76 to 81 deg | common mode stays near 0.25 V for 0.5 us after a start from VDD at ss_cold, 34 mV error at 1 us |
| as above with input pair L 0.5 um | 3.2 to 3.7 dB | 77 to 83 deg | loop unity-gain frequency falls to 125 to 161 MHz |
| NMOS cascodes L 1 um only | 0.8 to 1.0 dB | 77 to 82 deg | output range at ss_cold narrows by 40 mV per side |

None of them kept both the start-up row and the output range, so the amplifier keeps its first-cut sizes. More gain at 1.08 V needs a different folding stage, for example a lower sink current with a separate current source for the output branch.

The boosted folding stage (see its note) replaced this amplifier and reaches 55.5 to 56.2 dB in the loop.
