# Pulse never ended because of a net-name clash

The timing generator renamed the copied wordline driver's inner nets with an R prefix, so the driver's WLB became RWLB, the name of a data-phase node. That tied the replica wordline into a latch stuck low, so WEN and SAE never fired and ACC and PREB stayed high until CEQ fell at a later edge. In the function bench every read returned 0 and one row stayed selected with the clock parked high.

The copied nets now get an RW_ prefix, and the generator stops on a duplicate device name.

The replica is now an instance of the wldriver symbol (XRW), so its inner nets stay inside that instance and cannot meet a net of the timing cell.
