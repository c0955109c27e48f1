# Standby continuation failed at ss with a 0.95 V standby supply

The retention bench's continuation (the relax deck, which opens the rail ties a decade at a time) stopped at its first point at ss, -40 C, with the supply at 0.95 V in standby. ngspice reported a singular matrix at the gate node of a column-mux PMOS and could not solve the operating point. The run came from `signoff sim ... retention --corner ss`, which also runs the tt-only row retention_0v95 at ss. That row is judged at tt only, where the same deck ran to the end with no bit error, and at ss the 1.08 V run of the same bench passed. The cause was not looked into, and nothing was changed.
