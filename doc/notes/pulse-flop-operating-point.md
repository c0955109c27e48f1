# Operating point of the pulse flop depended on its sizes

The reset loop of the pulse flop (RUN, RUND, RSTB and back to the flop) has an odd number of inversions. With a weak first sizing of the project's own flop, ngspice found no operating point at ss by gmin or source stepping.

Clock inverters of 0.74/1.12 um and 0.42 um keepers converge, and a comment beside the flop says so.
