# Operating point with wide conductance range

With gmin at 1e-18 to 1e-20 the operating point did not converge while the SNM deck held 1 mOhm and 1e20 Ohm forcing resistors, whose conductances span about 23 decades.

The forcing resistors are 1 Ohm (closed) and 1e17 Ohm (open), with gmin and abstol at 1e-18.
