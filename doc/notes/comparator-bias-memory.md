# Comparator bias and latch tail memory

The bench finds the offset by bisection, each step starting from the operating point, and then checks decisions in a running sequence. Any node that keeps a trace of the previous decision moves the threshold between the two and shows up as hysteresis. With the preamplifier in place, three such nodes gave wrong decisions of 10 uV.

## The bias line under the tail

The preamplifier tail first mirrored the bias core's diode directly. A 0.4 V input swings the tail's drain by 0.1 to 0.15 V, and through the tail's Cgd that kicked the shared gate line by 6 mV. The core's diode carries only 8 uA at ss_cold, so the line took about 10 ns to return and was still 0.8 mV off at the next strobe (mismatch sample 1 at ss_cold, working copy of the cell, 2026-12-21). The tail current, the output level and the gain were then a few percent from their levels in the bisection.

The tail now has its own diode, fed from the core through an NMOS mirror with about half the tail current, and the cascode bias has its own mirror. The core's line no longer sees the tail, and the tail's line settles within a chip.

## The latch tail

The StrongARM tail was first a switch on the strobe. While STB was low the tail node floated and drifted with leakage, so it stood at 0.35 V at a strobe of the sequence and elsewhere at the strobe of a bisection step. Four of the eight ss_cold samples made a wrong decision with that cell (working copy, 2026-12-21). A reset of the tail to VSS made the start the same every time, and the wrong decisions went away, but a switched tail draws its channel charge from the preamplifier outputs at each strobe. With a 12 um2 pair, whose gate is about twice the output node's capacitance, the latch saw a gain of about 6 at ff_hot instead of the 8.7 it sees with the tail on, and the latch's share of the offset grew by half.

The tail is now a current source that conducts whenever a bank is selected, and the strobe only releases the reset switches, as in the StrongARM of attempt 1. The pair's gate is a steady part of the preamplifier load, and nothing on the latch side floats between decisions.

## A glitch on CSH

SELA and SELB break before make, so CSH rises for about a gate delay at each change of bank during calibration. With the bias enables on CSH directly, a 0.1 ns pulse pulled the bias lines to their off levels and the output level took 20 ns to return, longer than the 16 ns to the next strobe in the channel (start-up run by hand, nominal, all three corners, 2026-12-21). The enables now come from CSH through 0.4 ns of RC and two inverters. The same pulse then moves the output level by 2 % for a moment, and 16 ns later it is back within 0.01 mV. A bias switched off for longer still reaches 90 % within 9 to 14 ns.
