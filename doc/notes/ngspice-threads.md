# ngspice threads

The first channel run used two cores at 100 % while `set num_threads=1` stood in the start-up file. ngspice ran the OSDI device models in two OpenMP threads, which costs more CPU in total (45 s against 33 s for the same 30 ns) and breaks the one-thread-per-run budget. Every deck now says `set num_threads=1` in its control block before the analysis, where ngspice honours it.
