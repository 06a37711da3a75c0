# peak-damper

peak-damper is a cell library for IHP SG13G2 that carries a data bit off chip. A bit leaves a kit flip-flop, passes a spike filter and a tapered buffer in the core rows, and reaches a 3.3 V output pad in the ring, whose wave shaper damps the ringing of the supply leads and the load. The library delivers each cell with its schematic, layout, CDL, LEF, Liberty at two corners and Verilog, and a four-bit output port block that uses them.

## Cells

| cell | placed in | function | state |
|---|---|---|---|
| pe_sfdly_1 | core row | unit delay, Y = A | drawn, characterised |
| pe_psf_4 | core row | positive spike filter, Y = A with high pulses shorter than the setting removed | drawn, characterised, in lane 0 of pe_port4 |
| pe_nsf_4 | core row | negative spike filter | not built |
| pe_tbuf_8, pe_tbuf_16 | core row | tapered buffers | not built |
| pe_iopad_ws | pad ring | wave-shaped 3.3 V output pad, PAD = A | drawn, characterised at bias code 0 |
| pe_iopad_plain | pad ring | the same pad without transmission gates | not built |
| pe_vbgen, pe_clamp, pe_railfill, pe_ioslice_4 | pad ring | bias, rail clamp, rail fill, four-pad slice | not built |
| pe_port4 | block | four-bit output port | first version routed |

The specification's next release adds the cells below. Each of them and each figure that it brings has a row in `signoff/pending` (keys `cell:` and `next:`), so that the list is empty only when the whole specification is met.

| cell | placed in | function |
|---|---|---|
| pe_inpad_psf, pe_inpad_nsf | pad ring | 3.3 V input pads whose path to the core passes a positive or negative spike filter |
| pe_psf450_1 to pe_psf1800_1, pe_nsf450_1 to pe_nsf1800_1 | core row | spike filters with one setting (450, 900, 1350 or 1800 ps) fixed by metal links, as the fuse-based filters of the spike-filter paper (section 2.2) |
| pe_iopad_bidir | pad ring | bidirectional pad, whose Liberty gives the PAD capacitance with the driver off |

Everything that is not built or not met yet is a row of `signoff/pending`, which CI prints.

Each Verilog view takes its specify delays from one entry of the typical Liberty, at the middle input transition of the table (0.3294 ns). A row cell's load is the entry nearest four times the capacitance of its input (0.001 pF for pe_sfdly_1, 0.0648 pF for pe_psf_4), and a pad's load is the 5 pF of the pad bench. The first two lines of each view state the entry and why, and each datasheet gives the timing at that entry beside the table at the smallest transition.

pe_psf_4.v also filters as the cell does. Its Y is the AND of A and A delayed by the threshold of the code, as in the cell, whose AND takes A and its tap, and the thresholds are the cell's typical ones from the filter_spikes bench into 5 fF, 472.6, 912.6, 1383.3 and 1796.5 ps for codes 0 to 3. The cell table (peak_damper/cells.py) holds them, and tests/test_verilog.py compares them with the sign-off run's record. A high pulse that follows a low of more than the threshold therefore reaches Y only if it lasts the threshold. A module path delay is inertial and drops every pulse of Y shorter than itself, which at code 0 is 0.92 ns against a pulse of 495 ps, so the view passes a new level into its path only once Y has taken the last one. In Icarus Verilog with -gspecify the view removes the spike of 0.9 times each setting and passes the pulse of 1.1 times it (tests/test_verilog.py). The view's delays are those into 0.0648 pF, but its thresholds are those into 5 fF, where the settings hold. The thresholds are constants of the view, so delays annotated from SDF move the edges of Y and leave the thresholds as they are.

The view is exact for such lone pulses and spikes, but not where A has edges closer together than the cell's delays. There the path times every edge of Y from A's latest edge, while the cell's Y rises within about its fall delay once the tap is already high, and a level of A that comes and goes while the path still holds an edge never reaches Y. A spike that starts while the delayed A is still high reaches Y, as in the cell, but with next to no width.

### pe_sfdly_1

Four inverters in 8 sites (3.84 um by 3.78 um, 14.515 um2). Stages 2 and 3 have 0.46 um long channels, which set the delay. Figures from the unit_delay bench (`signoff sim signoff/peak_damper.toml unit_delay`) on the extracted cells, into 5 fF with a 100 ps input ramp:

| figure | pe_sfdly_1 | sg13g2_dlygate4sd3_1 |
|---|---|---|
| delay, mean of both edges, typical corner | 417.2 ps | 390.8 ps |
| delay, slow corner | 669.4 ps | 614.4 ps |
| supply energy of one rise and one fall, typical | 33.0 fJ | 50.1 fJ |
| area | 14.515 um2 | 16.33 um2 |

### pe_psf_4

A high pulse on A reaches Y only when it outlasts the setting that S1 S0 choose, 450, 900, 1350 or 1800 ps for codes 0 to 3. The settings hold at the typical corner. With a higher supply or a lower temperature the thresholds fall below them, and at 1.32 V, or at the kit's fast corner, spikes of 0.9 times a setting reach Y. The thresholds are those into 5 fF. A heavier load on Y raises them, and at the Liberty's 0.0234 pF entry pulses of 1.1 times the 450 ps setting are lost, so Y drives a long wire or a large input through a buffer. Four stages of the pe_sfdly_1 circuit delay A, a transmission-gate 4:1 select picks the tap after stage code + 1, and an AND passes Y only while A and the tap are both high. A reaches the AND through a matched copy of the select whose four inputs are all A, so the select's delay is in both AND inputs and cancels. Two small inverters restore each AND input, so that the select's slow edges do not stretch the AND's overlap. A fall of A carries no setting. It reaches Y through the copy select, the AND and the output stage, so its delay is about 350 ps at every code and not zero. In the schematic testbench of tests/test_netlist.py (typical models at 25 C, 50 ps edges, 5 fF, code 0) Y rises 535.4 ps and falls 354.3 ps after A, and in `make chain` on the extracted cell the fall takes 360.0 to 395.1 ps over the four codes at the typical corner. The schematic instantiates the pe_sfdly_1 symbol four times, and the layout draws the same stage four times in one flat cell.

The filter_spikes bench (benches/filter_spikes.py) drives the extracted filter with a spike of 0.9 times each setting, which must leave Y within 10% of VSS, and a pulse of 1.1 times it, which must take Y past 90% of VDD, into 5 fF. It then searches the threshold of each code, the shortest pulse that takes Y past 90% of VDD, and the overlap at that threshold, the time from the tap's rise to the copy's fall at the AND's inputs. Sign-off runs it at both corners, and it writes its misses, one line each, to build/filter_spikes, which CI prints. `make kit-filter` runs the same bench on the kit composite of benches/kit_psf_4.spice (four sg13g2_dlygate4sd3_1, one sg13g2_mux4_1 and one sg13g2_and2_1, A straight into the AND) from the kit's extracted cells. Figures from the filter_spikes bench in `signoff run` and from `make kit-filter`:

| figure | pe_psf_4, typical | pe_psf_4, slow | kit composite, typical | kit composite, slow |
|---|---|---|---|---|
| threshold at code 0 (450 ps) | 472.6 ps (1.050) | 753.8 ps (1.675) | 621.6 ps (1.381) | 988.1 ps (2.196) |
| threshold at code 1 (900 ps) | 912.6 ps (1.014) | 1487.1 ps (1.652) | 993.2 ps (1.104) | 1582.4 ps (1.758) |
| threshold at code 2 (1350 ps) | 1383.3 ps (1.025) | 2261.2 ps (1.675) | 1375.2 ps (1.019) | 2195.9 ps (1.627) |
| threshold at code 3 (1800 ps) | 1796.5 ps (0.998) | 2952.3 ps (1.640) | 1736.5 ps (0.965) | 2773.9 ps (1.541) |
| AND overlap at the threshold | 57.8 to 58.0 ps | 95.5 to 96.5 ps | | |
| spikes of 0.9 times that reach Y | 0 | 0 | 0 | 0 |
| pulses of 1.1 times that are lost | 0 | 4 | 2 | 4 |
| supply energy from the start of the pulse of 1.1 times until 1 ns after its end, with the delay line still switching, codes 0 to 3, into 5 fF | 168.0 to 179.7 fJ | | 194.0 to 208.5 fJ | |
| area | 121.56 um2 (67 sites) | | 112.49 um2 | |

At the typical corner every threshold lies within 10% of its setting, which the kit composite misses at codes 0 and 1 because its select delays only the tap. At the slow corner the plain stages stretch about 1.6 times, so every pulse of 1.1 times a setting is lost there (signoff/pending), as it is with the kit composite. The cell is also over the area row of 84.4 um2, because the select, its copy and the AND take 35 sites beside the 32 of the stages. The filter stage study is to bring both within their rows.

### pe_iopad_ws

The wave-shaped output pad takes A from the core at 1.2 V and drives PAD at 3.3 V. It is 80 um by 180 um on the kit's sg13g2_ioSite, the pitch and height of the kit's sg13g2_io pads, and its ring rails sit on the same metals and heights as theirs, so our pads continue the kit's fillers and pads. VSS takes the places of both of the kit's grounds (iovss and vss), because every NMOS of the ring and every core cell taps the one substrate. VBN and VBP cross the cell as Metal3 bias lines at y = 120 to 122 um and 123 to 125 um, so that pe_vbgen will reach every pad of the slice by abutment. A is on Metal2 at the top edge, where the kit's c2p is, and PAD is on TopMetal2 along the bottom edge from x = 5 to 75 um, where the flow places the 70 um bond pad. layout/pad_template.py holds these places, and tests/test_pad_template.py reads each of them back from the kit's LEF.

Two sg13_lv inverters buffer A in the VDD domain, and their two phases drive a cross-coupled sg13_hv level shifter to IOVDD. From there a pull-up chain and a pull-down chain of three sg13_hv inverters each drive the final PMOS and NMOS gates. The last inverter of each chain is skewed, so that a final device is turned off fast and turned on slowly, and the two are not on together. Each final gate is reached through a transmission gate whose NMOS is biased by VBN and whose PMOS by VBP. The gate is skewed the same way: the device that passes the turn-on edge is 1 um wide and the one that passes the turn-off edge 10 um (pull-up) or 5 um (pull-down). The final driver is 110 um of sg13_hv_pmos and 36 um of sg13_hv_nmos at the kit pads' 0.6 um length, sized to the kit's 16 mA rating with 2 to 4% to spare at both corners. Two clamps held off, an sg13_hv_nmos with its gate on VSS and an sg13_hv_pmos with its gate on IOVDD, 20 um each, conduct beyond the rails through their drain junctions. The pad has no diode device, because the kit's antenna-diode models stall ngspice on the pad bench.

The layout places the final NMOS and its clamp in one substrate guard ring under the lowest VSS rail, and the final PMOS and its clamp in an IOVDD NWell with its own guard ring under the lower IOVDD rail. Their drains reach the PAD band on wide Metal1 and Metal2 buses, and a via stack takes PAD up to TopMetal2. The pre-driver sits in two rows between the upper IOVDD rail and the middle VSS rail, with the bias lines between the rows, and the sg13_lv buffer sits under A. The Liberty holds the pad at bias code 0 (VBN at IOVDD, VBP at VSS), where the transmission gates are fully on. The other codes come from the pad_ring bench with pe_vbgen, in the next pad issue. The load grid of the pad's Liberty runs from 0.5 to 10 pF.

With IOVDD up and VDD off, both inputs of the level shifter are low, PAD is driven high and the pad draws current from IOVDD, so VDD comes up no later than IOVDD where that matters.

Figures from the pad_ron and pad_drive benches in `signoff run` on the extracted pad, and from the ring Liberty (`make lib`) at 5 pF and the smallest input transition, beside the kit's sg13g2_IOPadOut16mA in its own Liberty at 5 pF:

| figure | typical | slow | row |
|---|---|---|---|
| on-resistance of the pull-down, V/I with PAD at 10% of IOVDD | 58.12 ohm | 93.28 ohm | below 126.5 ohm |
| on-resistance of the pull-up, with PAD at 90% of IOVDD | 69.66 ohm | 108.44 ohm | below 126.5 ohm |
| sink current with PAD held at IOVDD | 16.253 mA | 9.630 mA | 16 and 9.3 mA at least |
| source current with PAD held at 0 V | 16.420 mA | 9.715 mA | 16 and 9.3 mA at least |
| delay A to PAD into 5 pF, rise and fall | 3.12 and 3.05 ns | 5.12 and 5.60 ns | |
| transition into 5 pF, rise and fall, 20% to 80% | 1.12 and 1.23 ns | 1.70 and 1.98 ns | |
| sg13g2_IOPadOut16mA delay into 5 pF, rise and fall | 2.01 and 1.74 ns | 3.38 and 3.25 ns | |
| sg13g2_IOPadOut16mA transition, 10% to 90% | 1.37 and 1.31 ns | 2.08 and 2.02 ns | |

Our pad is about 1.1 ns slower than the kit's at the typical corner and 2 ns at the slow one, which the shaping costs by design: the level shifter, three inverter stages and the narrow side of each transmission gate lie between A and the final gates, where the kit's pad has a level shifter alone. Both on-resistances lie below the critical resistance of 126.5 ohm for 20 nH and 5 pF (`python3 -m peak_damper.damping --inductance 20n --capacitance 5p`), so the bare driver rings, as the wave-shaper paper intends.

### pe_port4

The first version of the port block holds kit flip-flops (sg13g2_dfrbp_1) for the four data bits, the two filter-select bits and the two bias-code bits. Lane 0 passes pe_psf_4, set by the two select flip-flops, and the other outputs go to block pins until their filters, buffers and pads exist. It also holds the delay monitor. A ring of three pe_sfdly_1 cells is closed by a kit sg13g2_nand2_1 whose other input is the enable mon_en, and a ripple of four kit flip-flops divides it by sixteen into mon_out.

OpenROAD-flow-scripts places and routes the block from flow/pe_port4/ with our LEF, GDS and Liberty beside the kit's. The hook keep.tcl connects VDD and VSS and then sets dont_touch on every pe_* instance, every mon_* kit cell and the ring's nets before floorplanning, because the resizer treats our Y = A cells as buffers and removes them. The pe_* cells are in DONT_USE_CELLS, the clock tree is built for clk alone, the fill cells are sg13g2_fill_1 and sg13g2_fill_2, and the router's seed is fixed. The die is 170 um square with a 100 um core, which leaves room for the kit's TopMetal stripes and power ring. Where a TopMetal1 stripe crosses a row, the kit's grid drops a via stack onto the rails with a Metal2 pad 0.29 um tall, so our cells keep their Metal2 0.355 um from each rail's centre line, and the LEF writer refuses a cell that does not. A first layout of pe_psf_4 had Metal2 0.305 um from its VSS rail and failed M2.b in the routed block.

Three stages give a ring that the divider follows at the slow corner with a wide margin. A single stage would still work (a margin of 2.7 at the slow corner from `python3 -m peak_damper.ring --stages 1 --corner slow_1p08V_3p00V_125C`), but three keep the first flip-flop's clock pulses far from its limits. Figures from `make ring`, ngspice on the extracted cells (three pe_sfdly_1, the NAND and the four flip-flops, without the routed wires):

| figure | typical | slow |
|---|---|---|
| ring period, ngspice | 2.480 ns | 4.071 ns |
| ring period, from the Liberty | 2.467 ns | 4.048 ns |
| mon_out period | 39.67 ns | 65.14 ns |
| shortest clock pulse at the first flip-flop | 1.210 ns | 1.987 ns |
| the flip-flop's minimum pulse width, high and low | 0.144 and 0.163 ns | 0.239 and 0.273 ns |
| least margin over the flip-flop's limits | 7.8 | 7.6 |

`make monitor` simulates the routed netlist in Icarus Verilog with our Verilog views and compares mon_out's period with a hand calculation from the typical Liberty at the view's stated entry. It gave 46.896 ns against 46.875 ns. The view's delays are taken at the middle slew of the table, 0.3294 ns, which is far slower than the ring's own edges, so this period is longer than the ngspice one and checks the netlist and the division, not the speed.

`make block-checks` adds the two checks of the routed block that sign-off does not make. OpenROAD's check_antennas reads 6_final.odb and must find no net and no pin violation. OpenSTA times 6_final.v with 6_final.spef and 6_final.sdc at both corners, with the kit's standard-cell Liberty and our row Liberty of the corner, and every path group must have a slack of zero or more. The port's paths are in the groups input and output, and each monitor clock has a group of its own. The check also fails when OpenSTA prints an error or a warning, except for the monitor ring's loop, which the SDC cuts at mon_enable, and when a driver on a net has no parasitics from the SPEF. The monitor clocks are timed at the SDC's 2 ns ring period at both corners, which is shorter than the ring's own. Figures from `make block-checks`, which found no antenna violation:

| worst slack | typical | slow |
|---|---|---|
| setup, monitor_ring | 1.7093 ns | 1.5357 ns |
| hold, monitor_div_3 | 0.1931 ns | 0.3041 ns |
| setup of the port paths, output | 5.6131 ns | 4.0938 ns |
| hold of the port paths, input | 1.9144 ns | 1.8568 ns |

ORFS gives 1.7149 ns for the setup slack at the typical corner, because its platform holds revision 0.1.3 of the kit's Liberty and we read 0.1.4 from the kit. With the platform's files our script gives the flow's figure, which tests/test_block_checks.py checks.

## Liberty in a chain

Sign-off re-simulates each arc of our Liberty from an ideal ramp into a capacitor, but in a block a kit cell drives the cell and another kit cell loads it. `make chain` (peak_damper/chain.py) checks each row cell in that setting at both corners and at every code. An sg13g2_buf_1 drives the cell's A, a second one takes Y to 0.0234 pF, and the first buffer's input ramp is 0.0966 ns between 20% and 80%, both points of the kit's tables. OpenSTA times the chain from the kit's standard-cell Liberty and our row Liberty under case analysis of the code, and ngspice simulates the same chain from the extracted cells. Each figure, the whole chain from 50% to 50% and the cell's own arc from A to Y, must agree within 5% of ngspice or 2 ps, whichever is larger. CI prints every figure. The largest differences of `make chain` on this change are below, with a negative difference where OpenSTA is faster than ngspice:

| cell | figure | typical | slow |
|---|---|---|---|
| pe_sfdly_1 | whole chain | +1.21% (rise) | +1.18% (rise) |
| pe_sfdly_1 | own arc | -0.40% (fall) | -0.66% (rise) |
| pe_psf_4 | whole chain | -1.44% (fall, code 3) | -2.41% (fall, code 3) |
| pe_psf_4 | own arc | -5.83% (fall, code 3) | -6.81% (fall, code 3) |

pe_psf_4's own fall arc misses at codes 1 to 3 at the typical corner and at every code at the slow one, while its rise arc stays within 2.84% and the chain within 2.41%. Part of A's load sits behind the copy select's transmission gate and charges after A has crossed 50%, so the driver's Liberty delay takes what the filter's fall arc lacks and the sum nearly holds. The misses are listed in signoff/pending under case:chain_psf_4_typ and case:chain_psf_4_slow.

## Wire resistance

Every cell of the library is extracted with the resistance of its wires as well as their capacitance (`parasitics = "rc"` in signoff/peak_damper.toml), since the pad's driver and clamp buses carry tens of milliamps and a library is characterised on what its wires really are. The kit cells of the monitor ring and of the kit composite are still extracted with capacitance alone, because sign-off's setting covers the library's own cells only. The figures that move are below. The first column comes from `signoff run signoff/peak_damper.toml`, `signoff sim signoff/peak_damper.toml unit_delay --corner slow_1p08V_3p00V_125C` and `make lib` on commit 90131de, which extracted capacitance alone, and the second from the same commands on the commit that set resistance. The Liberty delays are read at the Verilog views' entries (an input transition of 0.3294 ns and 0.001 pF, 0.0648 pF at code 0, or 5 pF). Nothing was retuned, and no row that passed before fails now. The sink current at the typical corner keeps 1.6% above its row of 16 mA, down from 2.4%.

| figure | corner | capacitance only | with resistance |
|---|---|---|---|
| unit_delay of pe_sfdly_1 | typical | 416.45 ps | 417.16 ps |
| unit_delay of pe_sfdly_1 | slow | 668.7 ps | 669.4 ps |
| pe_psf_4 thresholds, codes 0 to 3 | typical | 472.0, 911.1, 1380.8, 1793.4 ps | 472.6, 912.6, 1383.3, 1796.5 ps |
| pe_psf_4 thresholds, codes 0 to 3 | slow | 753.4, 1485.7, 2259.2, 2948.2 ps | 753.8, 1487.1, 2261.2, 2952.3 ps |
| pe_iopad_ws pull-down and pull-up on-resistance | typical | 56.76 and 68.88 ohm | 58.12 and 69.66 ohm |
| pe_iopad_ws pull-down and pull-up on-resistance | slow | 91.89 and 107.66 ohm | 93.28 and 108.44 ohm |
| pe_iopad_ws sink and source current | typical | 16.377 and 16.488 mA | 16.253 and 16.420 mA |
| pe_iopad_ws sink and source current | slow | 9.685 and 9.741 mA | 9.630 and 9.715 mA |
| Liberty delay of pe_sfdly_1, rise and fall | typical | 470.1 and 505.1 ps | 470.7 and 505.8 ps |
| Liberty delay of pe_sfdly_1, rise and fall | slow | 726.4 and 763.7 ps | 727.0 and 764.4 ps |
| Liberty delay of pe_psf_4 at code 0, rise and fall | typical | 919.9 and 694.8 ps | 923.3 and 698.1 ps |
| Liberty delay of pe_psf_4 at code 0, rise and fall | slow | 1455.0 and 1080.7 ps | 1458.5 and 1084.3 ps |
| Liberty delay of pe_iopad_ws, rise and fall | typical | 3205.9 and 3143.8 ps | 3223.1 and 3157.6 ps |
| Liberty delay of pe_iopad_ws, rise and fall | slow | 5223.7 and 5704.8 ps | 5242.8 and 5720.3 ps |

The resistance costs simulation time more than it moves the figures. On two cores characterisation took 1679 s, against 1004 s in the review's run of the same cells with capacitance alone (see CI time below).

## Tools

The project uses these tools as installed on the machine. Every tool that the library needs is present, so none is replaced by a nearest substitute.

| tool | version |
|---|---|
| IHP SG13G2 open PDK | 0.3.0, in `$PDK_ROOT/ihp-sg13g2` |
| xschem | 3.4.7 |
| KLayout, with the kit's SG13_dev PCells | 0.30.8 (Python module 0.30 from PyPI for the tests) |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| ngspice | 45 |
| OpenROAD and OpenROAD-flow-scripts | 26Q2, in `$FLOW_HOME` |
| Yosys | 0.69 |
| OpenSTA | 3.1.0 |
| Icarus Verilog | 13.0 |
| signoff | 1.6c |
| Python | 3.11, with klayout, numpy and pytest |

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Use

```
make          # every view of every cell into build/
make views    # copy the views that we commit into views/ and doc/
make test     # builds what it tests, then signoff run signoff/peak_damper.toml and the Python tests
make block    # place and route pe_port4 into build/pe_port4
make monitor  # the delay monitor of the routed netlist in Icarus Verilog
make ring     # the monitor ring in ngspice at both corners
make chain    # each row cell between two kit buffers, OpenSTA against ngspice at both corners
make block-checks  # antennas and timing of the routed pe_port4
make misses   # the filter_spikes misses that the last sign-off run wrote
make kit-filter  # the filter_spikes bench on the kit composite of pe_psf_4
```

`make` and `make test` work in either order, because the tests depend on every view. The tests run after sign-off, because they read the records that the filter_spikes bench writes in the sign-off run (build/filter_spikes/pe_psf_4_CORNER.json) and the reports of `make ring` and `make chain`, rather than simulate the same runs again. Each KLayout run of a layout script gets its own temporary folder under build/tmp, because the kit's PCell library writes a preprocessed module under a fixed name in the temporary folder and deletes it after loading, so two runs that start together under `make -j` could take the file from each other.

No run of the project is stopped by the clock, because a healthy run on a loaded machine would fail where the same run passes on an idle one. Each ngspice run stops every analysis at a count of time points (20,000 for a grid point of the characteriser, where pe_psf_4 takes about 720 and the pad about 600, and for a filter_spikes run, which takes at most about 4,300 at its 2 ps step), and a run that reaches its count fails with the count in the message. The monitor ring's limit is ten times the points of its step ceiling. A pad DC sweep has a fixed number of points and ngspice bounds the iterations of each. The filter_spikes search halves its bracket twelve times, and the delay monitor's testbench ends after eight rising edges of mon_out, 10,000 edges of the ring or its simulated time, whichever comes first.

### CI time

Each stage of `.ci/run` prints its wall time and the processor time of its processes. The table comes from a clean clone of commit 7091172 run pinned to two cores (`taskset -c 0,1`, so that nproc says 2), which was green and took 54.9 minutes. The architecture's budget is 45 minutes on 2 cores for all eleven cells and the block, so three cells are already 9.9 minutes over it. On all 8 cores a clean clone of commit 3d591ed took 1315 s (21.9 minutes, 105.4 core-min), against a budget of 20 minutes, with characterisation at 442 s.

| stage | wall time | processor time | budget |
|---|---|---|---|
| python packages, netlists, layouts and abstracts, extraction | 39 s | 0.7 core-min | 4 core-min |
| characterisation | 1679 s | 53.7 core-min | 24 core-min with extraction |
| Verilog, datasheets, delay monitor, antennas and timing | 4 s | 0.1 core-min | |
| pe_port4 place and route | 154 s | 3.4 core-min | 10 core-min |
| monitor ring at both corners | 121 s | 3.9 core-min | |
| make test: signoff run, faults included, then the Python tests (138 s) | 1294 s | 40.8 core-min | 50 core-min for signoff run |
| CI as a whole | 3291 s | 102.6 core-min | 45 min on 2 cores |

Characterisation is what exceeds the budget, by about 30 core-min for three cells. A grid point of pe_psf_4 takes about 700 time points and 3 s of ngspice with the wires' resistance, and the grid holds 49 points for each of its 8 arcs at each of two corners. Loading the models costs little. ngspice starts in 0.8 s, once for each of the 28 runs of the grid, which is 22 s of the 3,220. Sweeping several arcs in one process would save no more than that, and it would lengthen the build on 8 cores, where the 16 runs of pe_psf_4 go side by side, so each arc keeps its own process. The tests no longer simulate what sign-off or `make ring` has just simulated (the filter_spikes codes 0 and 3 and the typical ring), which took the Python tests from 260 s to 150 s in runs on this machine's 8 cores.

The one setting that would cut the grid's time is the characteriser's truncation tolerance (trtol=0.15). Against a reference run at trtol=0.03 and a step of 1/2000 of the window, on seven points of three arcs of pe_psf_4, today's setting gives delays within 0.04% and transitions within 0.41%, and trtol=1 would take 31% less time with delays within 0.15% and transitions within 2.9%. It has not been changed, because it is the accuracy of every Liberty table. signoff/pending holds the overruns under budget:ci_two_cores, budget:ci_eight_cores and budget:characterisation.

The locked limits in `signoff/peak_damper.limits.toml` are a copy of the specification's and are never edited. CI runs `.ci/run`, which installs what the project needs and calls `make test` after the build.

## Using the library in a block

A block designer reads the views below. The GDS is not committed, so `make gds` (or `make`) builds it from the layout scripts.

| view | files |
|---|---|
| LEF | views/lef/pe_*.lef, beside the kit's sg13g2_tech.lef and sg13g2_stdcell.lef |
| Liberty, typical and slow | views/lib/peak_damper_rows_*.lib for the row cells, views/lib/peak_damper_ring_*.lib for the pads |
| GDS | build/gds/pe_*.gds |
| library CDL for LVS | views/cdl/peak_damper.cdl, every cell once |
| simulation netlist | views/spice/peak_damper.spice, every cell once, in the kit's simulation form |
| Verilog | views/verilog/pe_*.v |
| schematic symbols | xschem/pe_*.sym, with their sizes in xschem/peak_damper_sizes.tcl |

In OpenROAD-flow-scripts the views go into the design's config.mk. The platform reads extra Liberty only through ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, not ADDITIONAL_LIBS. With LIB set to the folder of this repository, a block of row cells takes these lines, and flow/pe_port4/config.mk is a complete example:

```
export ADDITIONAL_LEFS = $(LIB)/views/lef/pe_sfdly_1.lef $(LIB)/views/lef/pe_psf_4.lef
export ADDITIONAL_GDS = $(LIB)/build/gds/pe_sfdly_1.gds $(LIB)/build/gds/pe_psf_4.gds
export ADDITIONAL_TYP_LIBS = $(LIB)/views/lib/peak_damper_rows_typ_1p20V_3p30V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(LIB)/views/lib/peak_damper_rows_slow_1p08V_3p00V_125C.lib
export DONT_USE_CELLS += pe_*
export PRE_FLOORPLAN_TCL = $(DESIGN_HOME)/keep.tcl
```

Every pe_* cell computes Y = A, so the resizer takes it for a buffer and removes it. A hook before floorplanning must therefore set dont_touch on every pe_* instance, as flow/pe_port4/keep.tcl does. It connects VDD and VSS first, because global_connect skips an instance that is dont_touch and the kit's power grid script would leave the cells unpowered. The kit's power grid also needs a core wide enough for its TopMetal2 straps, which for a small block means about 20% utilisation. The row Liberty has the pg_pin groups VDD and VSS and names them on every signal pin, in the form of the kit's sg13g2_io and SRAM Liberty files. The kit's standard-cell Liberty has none.

A row cell keeps its wiring on Metal1 where it can and any Metal2 in short vertical pieces, so that routes cross it on Metal2. The LEF writer prints the share of the vertical Metal2 tracks of the kit's tech LEF that each row cell leaves free, and doc/area.md gives it beside the area. pe_sfdly_1 leaves all 8 free, but pe_psf_4 leaves 1 of 67, because its select and AND are wired in long horizontal Metal2 runs. Routes across it climb to Metal4 until it is redrawn in the filter stage study.

The models are found only with PDK set to ihp-sg13g2, because this machine's PDK variable names another kit. With the kit's xschemrc, a schematic of the user's own takes our symbols and their sizes once the line below follows the kit's xschemrc in the user's own. The symbols read their sizes from the Tcl array of xschem/peak_damper_sizes.tcl, and without it every transistor netlists as `w=? l=? ng=?`. tests/test_netlist.py netlists the testbench tests/cases/psf_user_tb.sch this way and runs it in ngspice. A deck written by hand can include views/spice/peak_damper.spice instead.

```
set dir /path/to/peak-damper/xschem; append XSCHEM_LIBRARY_PATH :$dir; source $dir/peak_damper_sizes.tcl
```

## Layout of the repository

| folder | holds |
|---|---|
| xschem/ | schematics, symbols, the xschemrc and the size array that the symbols read |
| layout/ | klayout.db scripts, the row template and the pad template |
| peak_damper/ | the size table, the damping calculator, the netlist, LEF, Liberty, Verilog, datasheet and area-table writers, the filter_spikes and pad DC benches and the monitor checks |
| benches/ | ngspice decks and the filter_spikes, pad_ron and pad_drive commands that sign-off runs on the extracted cells, and the kit composite of the filter |
| flow/pe_port4/ | the port block's RTL, flow configuration, SDC and floorplan hook |
| views/ | committed CDL of each cell and of the library, the library's simulation netlist, LEF, Liberty and Verilog |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheets, the area table and the design review table |
| tests/ | pytest tests, with tests/cases and tests/fixtures |
