# Model bench stopped on the column's clock argument

The model bench builds its control, row and sense decks from the read margin bench's column circuit. When the read margin's search was made to start from the read's own state, the column's `clock` argument changed from a flag to one of "edge", "low" and "high", and the search's circuit kept the read's address instead of the row that has no instance. The model bench still passed `clock=False`, so in the CI run of 2498ce9 it stopped with a KeyError at every corner before it simulated anything, and model_access and model_access_time gave no value. The tests of the read margin bench had run, and the model bench had not.

The model bench now asks for the clock held low, and its sense deck asks for the address of row 1, which has no instance, as before, so that no row opens under the forced data lines. A first fix passed that row through a parameter named `row`, which the column's own loop over the idle rows overwrote, so every deck addressed row 15 and SEL0 never rose. The parameter is now `address_row`. The column's netlist for each of the model's three uses was compared line by line with that of 403715d and is the same. `signoff sim signoff/tisane.toml model` at 0e1e00a then gave the figures of the CI run of dc0d715 at every corner (model_access 1.02 % tt, 1.82 ss, 0.21 ff, 0.14 sf, 0.31 fs).
