# Clock generator and chopper quad

`pemca_clkgen` turns the 5 kHz bench clock into two non-overlapping phases for both chopper quads.
CLK is buffered by two inverters and feeds two cross-coupled three-input NAND gates, whose third input
is EN. Each NAND drives its phase through a pair of skew-matched drivers: the true gate net (P1, P2)
takes one inverter behind an always-on transmission gate, and the complement (P1B, P2B) takes two
inverters, so the two cross VDD/2 within 0.1 ns of each other at every corner. The complement net of each phase feeds a
chain of four inverters back into the other NAND, so a phase can only turn on once the other phase's
gates have switched and the chain has run out. The dead time therefore includes the driver and wire
delay of the gate nets.

The chain inverters have a long NMOS (0.42/5 um) and a minimum PMOS (0.42/0.15 um). The falling
stages set the delay through the long NMOS, whose current spreads far less over the corners than that
of a long PMOS at 1.62 V. Lengthening L rather than widening W follows the sizing algorithm of "A Sizing
Algorithm for Non-Overlapping Clock Signal Generators" (section 5.1.3). The route of each gate net to the two quads is
estimated at 40 fF, placed outside the drawn block in `pemca_channel` and in the deadtime and loop
testbenches.

CLK high gives phase 1 (P1 high, P1B low) after the dead time, and CLK low gives phase 2. With EN
low, both NAND outputs stay high, so P1 and P2 are held low and P1B and P2B high whatever CLK does.

`pemca_chop` contains four identical transmission gates: P1 connects AP to BP and AN to BN, P2
connects AP to BN and AN to BP. Each gate has an 8/0.15 um NMOS and an 8/0.15 um PMOS. At 0.7 V the
NMOS carries the switch alone, so its width is set by the ss_cold resistance (1.0 kohm against the
1.2 kohm limit). The equal PMOS width cancels the NMOS overlap feedthrough when both gate edges meet.

## Performance

These figures come from design-time block decks of the quad and the generator, which are not kept in the
project (schematic).

| Figure | Value | Corner |
|---|---|---|
| switch resistance, node at 0.7 V | 1.0 kohm | ss_cold |
| average supply current, 5 kHz, both quads | 0.007 uA | tt |
| average supply current, 5 kHz, both quads | 0.31 uA | ff_hot |

## Dead time

The dead time of an edge runs from the last gate of the leaving phase crossing VDD/2 to the first gate
of the entering phase crossing VDD/2. The deadtime testbench (`benches/deadtime.sp`) loads the
generator with both quads, the electrodes, a representative load and the 40 fF route estimates, runs
two clock periods and prints the smaller of the two edges of each kind.

The prediction comes from `python3 scripts/alpha_fit.py`, which sweeps the delay-chain devices and
the short NMOS of the NAND gates and drivers in ngspice, fits Id = K (Vgs - Vt)^alpha at Vds = VDD
over VDD/2 to VDD for each device, and adds the stage delays of the inverter formula of Sakurai and
Newton ("Alpha-power law MOSFET model and its applications to CMOS inverter delay and other formulas")
along the feedback path. Its load capacitances are estimated from the device sizes in the two
schematics and the route estimates. Both paths are mirror images, so it gives one figure for both edges.

| Corner | Predicted (ns) | Schematic dead12 / dead21 (ns) | Extracted dead12 / dead21 (ns) |
|---|---|---|---|
| tt | 5.38 | 5.99 / 5.99 | 6.73 / 6.74 |
| ss_cold | 7.60 | 8.43 / 8.43 | 9.53 / 9.55 |
| ss_hot | | 9.39 / 9.39 | 10.56 / 10.57 |
| ff_cold | | 4.01 / 4.01 | 4.51 / 4.51 |
| ff_hot | 4.27 | 4.64 / 4.65 | 5.19 / 5.19 |

The extracted figures come from `signoff sim signoff/pemca.toml deadtime --corner CORNER` with the
drawn core in place (the `layout` keys of both cells), the schematic figures from the same runs before
the core was drawn. The prediction reads 8 to 10 % low against the schematic and 18 to 20 % low against
the extraction. It leaves out the contention between the long NMOS and the short PMOS in the falling
stages, and the wiring of the drawn cells, which adds about 52 fF inside the generator and 10 fF on each
gate net inside each quad. Note that the worst corner is ss_hot, not ss_cold, because the long NMOS
loses more mobility at 70 C than it gains in threshold. The extracted ss_hot figure leaves 12 % to the
12 ns limit.

## Layout

Both blocks are drawn by `layout/draw_core.tcl` from the kit's device generators in Magic, into
`build/layout` (`make layout`).

| Block | Area (um2) | Size (um) | Wiring (fF) |
|---|---|---|---|
| `pemca_clkgen` | 380.57 | 22.36 x 17.02 | 51.97 |
| `pemca_chop` | 202.22 | 9.04 x 22.37 | 62.14 |

The areas come from `signoff run signoff/pemca_core.toml` and the wiring from its extraction.

The clock generator has its VDD rail and n-well tap across the middle, the NAND gates and drivers above
and the delay chains below, each tier against its own VSS rail. Phase 1 is drawn on the left and phase 2
on the right by one procedure with the x axis flipped, and the clock buffer sits on the centre line. The
long NMOS devices are turned upright. The delay chain's NMOS length is one variable at the top of
`layout/pemca_clkgen.tcl`. The extracted pairs NA and NB, P1B and P2B and the chain nodes carry equal
wiring, except F1 and F2 (1.95 and 2.06 fF), which cross at the centre.

The quad places its four transmission gates in a 2 x 2 array, each instance flipped into its quadrant
about the quad's centre, inside a VSS substrate ring with a VDD well tap down the middle. AP and AN
each join the two gates on one side and BP and BN the two gates of one row, so the four signal nets
carry 10.35 to 10.45 fF. The gate nets run as four full-width tracks above and below the array, in the
order P1, P2, P1B, P2B between VSS shields, and carry 9.73 to 10.79 fF, the outer tracks the most. Each
device's gate net is read from one table at the top of `layout/pemca_chop.tcl`.

## Planted fault

`tests/faults/short_dead_time.patch` returns the delay-chain NMOS devices to 0.42/0.15 um in the
schematic and in the layout script. Applied to a copy of the project and redrawn with `make layout`, it
collapses the extracted dead time to 0.39 to 0.84 ns over the corners (0.39 ns at ff_cold), so both
dead-time rows fail (the faults check of `signoff run signoff/pemca.toml`).
