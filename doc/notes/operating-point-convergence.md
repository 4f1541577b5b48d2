# Operating point at ss_cold and under mismatch

The first whole run lost every channel bench at ss_cold and most trim samples. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point that either stalled for over 20 CPU minutes or stopped on the servo switch. Two things left the DC solution nearly singular. The integrator has no DC feedback through Cf, so its differential output is undefined. The boot capacitors of the tracking bank have no DC path while their switch is on.

The configuration now adds `rshunt=1e9`, a 1 Gohm path from every node to ground. It moves a 1 pF hold capacitor by less than 0.01 % in a window. The servo on the CMFB control node is a conductance that fades out within 1 ps, in place of an ideal switch. With both changes the operating point converged for the ss_cold function deck and for the trim samples that had failed.
