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
Algorithm for Non-Overlapping Clock Signal Generators" (section 5.1.3). Each gate net carries an
estimated 40 fF of wiring to the two quads, placed inside the block until it is drawn.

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
generator with both quads, the electrodes and a representative load, runs two clock periods and
prints the smaller of the two edges of each kind. All values are schematic simulations.

The prediction comes from `python3 scripts/alpha_fit.py`, which sweeps the delay-chain devices and
the short NMOS of the NAND gates and drivers in ngspice, fits Id = K (Vgs - Vt)^alpha at Vds = VDD
over VDD/2 to VDD for each device, and adds the stage delays of the inverter formula of Sakurai and
Newton ("Alpha-power law MOSFET model and its applications to CMOS inverter delay and other formulas")
along the feedback path. Its load capacitances are estimated from the device sizes and wire
capacitors in the two netlists. Both paths are mirror images, so it gives one figure for both edges.

| Corner | Predicted (ns) | dead12_ns | dead21_ns | Simulated by |
|---|---|---|---|---|
| tt | 5.38 | 5.99 | 5.99 | `signoff sim signoff/pemca.toml deadtime --corner tt` |
| ss_cold | 7.60 | 8.43 | 8.43 | `signoff sim signoff/pemca.toml deadtime --corner ss_cold` |
| ss_hot | | 9.39 | 9.39 | `signoff sim signoff/pemca.toml deadtime --corner ss_hot` |
| ff_cold | | 4.01 | 4.01 | `signoff sim signoff/pemca.toml deadtime --corner ff_cold` |
| ff_hot | 4.27 | 4.64 | 4.65 | `signoff sim signoff/pemca.toml deadtime --corner ff_hot` |

The prediction reads 8 to 10 % low at every corner. It leaves out the contention between the long
NMOS and the short PMOS in the falling stages, and its capacitances are estimates. Note that the worst corner is ss_hot, not
ss_cold, because the long NMOS loses more mobility at 70 C than it gains in threshold.

## Planted fault

`tests/faults/short_dead_time.patch` returns the delay-chain NMOS devices to 0.42/0.15 um. Applied to
a copy of the project, it collapses the dead time to 0.27 ns at ff_cold and 0.38 ns at tt, so both
dead-time rows fail.
