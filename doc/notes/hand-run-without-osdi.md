# Hand-run deck without its device models

A copy of the power deck that signoff writes (run.sp) was run with `ngspice -b` in another folder. Every PSP model line gave "Unknown model type psp103va - ignored", and the 256 .ic lines of the held cells gave "IC on non-existent node", because no transistor of the macro was built.

The kit's OSDI modules are loaded by the .spiceinit that signoff writes in build/signoff/<config>/spice/, not by the deck. A deck run by hand needs those osdi lines in a .spiceinit in its own folder.
