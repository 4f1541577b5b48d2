# Comparator strobe against the bank select

With the first mux control, the comparator was joined to the newly held bank at the BANK edge and strobed about 0.3 ns later. With the clocking cell in front of the comparator, STB reached the comparator 0 to 45 ps before SELA or SELB at every corner, so the StrongARM started while its inputs were still shorted. The transmission-gate mux was also slow at ss_cold, reaching 49 % of a 0.4 V bank difference 0.3 ns after SEL.

The mux now follows the tracking bank instead. A latch in the clocking cell takes BANK on a short pulse after GATE rises, so during calibration the comparator is joined to the tracking bank from chip 16 and stays on it through the hold edge and the decision in chips 0 to 15 of the next window. The input has 15 chips to settle with the OTA driving it, and no earlier sample is left on it when the bank opens. SELA and SELB leave the NAND latch one stage apart, so they break before they make. With CAL low both are off and CSH shorts the inputs. The strobe is CAL and not GATE, two stages late, 0.22 ns after the BANK edge at tt.
