# tisane-sram

tisane-sram is a 256-bit retention SRAM macro for IHP SG13G2, organised as 64 words of 4 bits in 16 rows of 16 columns. It is meant for automotive microcontrollers that keep state through key-off standby. Each row has private virtual rails (VPWR, VGND). In standby a diode-connected clamp pair holds them, the rails drift together until the cells' leakage equals the clamp current, and the cells keep their data on the reduced supply. An access closes two rail switches and holds the wordline back until the rails have recovered. The macro needs no second supply and no sleep controller. It runs from one supply of 1.08 to 1.32 V, from -40 to 125 C, at 50 MHz.

```
 CLK CE WE A D RST_N
        |
   sram_ctrl (registers) --CEQ WEQ--> timing --ACC PREB WEN SAE--+
        | AQ DQ                                                  |
        v                                                        v
     decoder --SEL[15:0]--> array: 16 x row --BL/BLB[15:0]--> column --> Q[3:0]
       (CS, CSB) ------------------------------------------->
 row = 16 bitcell + rowrail (clamp pair, rail switches) + wldriver
```

## Results

RESULTS_TABLE

## Ports

| port | direction | function |
|---|---|---|
| CLK | input | rising edge registers CE, WE, A and D and starts the self-timed access |
| CE | input | access enable, high for a read or a write |
| WE | input | high for a write, low for a read |
| A[5:0] | input | word address; A[5:2] is the row, A[1:0] the column in each group of four |
| D[3:0] | input | write data |
| Q[3:0] | output | data of the last read, held through later cycles and standby |
| RST_N | input | synchronous clear of the input registers, taken at a rising CLK edge |
| VDD, VSS | supply | one supply, 1.08 to 1.32 V |

Bit b of a word lives in column 4b + A[1:0]. A cell holds 1 when its Q node is high.

## Access cycle

On the rising CLK edge sram_ctrl registers CE, WE, A and D. With CEQ high, timing raises PREB (precharge off), then ACC after a replica of the register clock-to-Q. The selected row gate raises SEL, which closes the foot switch and, through SELB, the head switch. The wordline driver raises WL only after SEL has been high for its hold-back delay, so both rails have recovered when the access devices open. A replica of that delay starts the data phase: SAE fires after a bitline margin in a read, and WEN rises in a write. Timing then ends the pulse by itself, so a clock parked high leaves every row in standby. PREB falls last and precharges the bitlines and the data lines.

RST_N is a synchronous clear. It is taken only at a rising CLK edge, so AQ, DQ and WEQ never change during a pulse and a reset never disturbs a word.

## Blocks

Leaf cells are xschem schematics in cells/, with the reason for each size beside the device, and the levels above them are SPICE in spice/. The periphery schematics, the array and the timing block are regular and are typed out by the scripts in scripts/, which say so in their output.

| block | kind | source |
|---|---|---|
| bitcell | 6T cell | cells/bitcell.sch |
| rowrail | head and foot clamps (two minimum diodes in series each), PMOS head switch, NMOS foot switch stack | cells/rowrail.sch |
| wldriver | SELB inverter, hold-back delay of minimum-length stages, wordline driver | cells/wldriver.sch |
| predec | 2:4 predecoder with enable | cells/predec.sch |
| rowgate | AND2 row select | cells/rowgate.sch |
| csinv | column select complement | cells/csinv.sch |
| precharge | bitline precharge and equaliser on VDDB | cells/precharge.sch |
| colmux | 4:1 transmission gates, DL and DLB precharge and equaliser | cells/colmux.sch |
| writedriver | NMOS pull-down of DL or DLB while WEN | cells/writedriver.sch |
| senseamp | latch-type sense amplifier with PMOS isolation, SR latch and Q driver | cells/senseamp.sch |
| timing | self-timed access pulse with clock-to-Q and wordline replicas | cells/timing.sch |
| sram_ctrl | input registers, synthesised by Yosys onto the kit's sg13g2 standard cells | rtl/sram_ctrl.sv |
| row, array | 16 bitcells with their rowrail and wldriver, 16 rows with estimated wire loads | spice/row.spice, spice/array.spice |
| decoder, column | predecoders and row gates, precharge, mux, write drivers and sense amplifiers | spice/decoder.spice, spice/column.spice |
| tisane | the macro, with VDDA and VDDB joined to VDD | spice/tisane.spice |

## Set-up and use

The project needs ngspice, xschem, Yosys, Python 3 with pytest, the IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the list in signoff/pending.

The main job, which builds everything from source and runs the function bench at the typical corner:

    make function-tt

The tests, which run the unit tests and the whole sign-off:

    make check

`.ci/run` installs what CI needs, runs `make` and `make check`, and prints signoff/pending.

## Verification

Every bench is a plain ngspice deck in benches/ or, where it chains simulations, a Python command bench. Inputs are driven through a kit buffer from a separate bench supply with 100 ps edges, and each Q is loaded with a kit flip-flop input. Standby benches set gmin and abstol far below the currents that they measure and fail when the operating point fell back to a pseudo-transient one or a cell holds abs(Q - QB) below half of VPWR - VGND.

BENCH_TABLE

## CPU time

CPU_TABLE

## Open items

Every row that is not met and every part of the specification that is not built yet is listed in signoff/pending, with its reason. CI prints that list.

Design failures met on the way are kept as short notes in doc/notes/. The design review table is doc/design_review.rst.
