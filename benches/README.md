# Benches

Each bench is a plain ngspice deck with a title line, the supply from `{vdd}`, the circuit under test by name, one operating point, and a `.control` block that runs one thread and prints each figure as `name = number`. The deck holds no models and no cells. `signoff` writes the kit's models, the temperature, the seed and `.param vdd` in front of it, and appends the cells (the extracted netlist, or the schematic with `--schematic`). The rows that judge the figures are in the primitive library's specification.

## Benches

| Bench | Deck | Figures | Conditions |
|---|---|---|---|
| `leaf` | `benches/leaf.sp` | `vgs_nfet_mv`, `vgs_nfet_lvt_mv`, `vgs_nfet_nvt_mv`, `vsg_pfet_mv`, `veb_pnp_mv`, `r_res_kohm`, `c_mim_ff` | each leaf alone at 1 µA, the MiM at 1 MHz, at every corner |
| `pair` | `benches/pair.sp` | `offset_mv`, V(GA) − V(GB) in mV | `pair_lvt` with each side diode-connected (DA on GA, DB on GB) and fed 125 nA from VDD, S and VSS at 0 V |
| `mirror` | `benches/mirror.sp` | `ratio`, the current out of D3 over the current into D1 | `mirror_pfet` with S and VDD on the supply and VSS at 0 V, D1 diode-connected to G and sinking 1 µA, D2 to D5 held at 0.75 V by voltage sources |
| `pnp` | `benches/pnp.sp` | `dvbe_mv`, V(E1) − V(E8) in mV | `pnp_array` with 1 µA from VDD into E1 and 1 µA into E8, B and C at 0 V, at every corner |

The rows `pair_offset_sigma` (the sigma of `offset_mv`) and `mirror_sigma` (sigma/mean of `ratio`) draw 40 mismatch samples each at the typical corner, tt at 1.8 V and 27 °C. Both are stretch rows and gate nothing. Without samples, the benches run at every corner.

The pair runs at the current of the reference's op-amp first stage, whose tail carries 0.25 µA at tt and 27 °C, half of it on each side. The offset follows the threshold difference of the two sides alone, as shown below, so it hardly depends on the current we choose.

The mirror's input D1 has four units and carries the current of a core branch of the reference. We read D3, the smallest device with two units, because its spread is the largest. The outputs are held close to the voltage at which the diode-connected D1 settles at tt, so the mean ratio stays at the area ratio of 0.5 and the spread is mismatch alone.

## The reference's benches

`signoff/ztcref.toml` holds the reference schematic to its rows with ten benches. `op` is a plain deck. `temp`, `card`, `line`, `psr`, `psr_extracted`, `psr_extracted_card`, `startup`, `startup_extracted_card` and `startup_offset_extracted_card` are `benches/sweep.py`, a command that solves each point in a fresh ngspice run, because the kit's resistor lets a sweep inside one run end in false states. Every bench sources `benches/check.ctl` after each operating point and prints nothing when the point fails it. The start-up bench widens the check's limits for mismatch and fails a transient that reaches a false state. The ZTC voltage reference, schematic, gives the conditions, the traps and the results.

`make crossings` runs `op`, `temp` and `card` through `signoff sim` on `signoff/crossings.toml`, which adds the six pairings of process and resistor corner that the locked corners leave out, and writes its table into the reference's document. It runs outside CI.

| Bench | Form | Figures |
|---|---|---|
| `op` | `benches/op.sp` | `idd_ua` and the three outputs |
| `temp` | `python3 benches/sweep.py temp` | `tc_svt_ppm`, `tc_lvt_ppm`, `tc_nvt_ppm`, `idd125_ua` |
| `card` | `python3 benches/sweep.py card`, the `temp` sweep on a copy of the netlist whose `res_xhigh_po` bodies follow the model card (`benches/card.py`) | `tc_svt_ppm`, `tc_lvt_ppm`, `tc_nvt_ppm`, `idd125_ua` |
| `line` | `python3 benches/sweep.py line` | `ls_svt_pct`, `ls_lvt_pct`, `ls_nvt_pct` |
| `psr` | `python3 benches/sweep.py psr` | `psr100_*_db` and `psr10m_*_db` for each output |
| `psr_extracted` | `python3 benches/sweep.py psr_extracted`, the `psr` bench on a copy of the netlist whose leaf subcircuits are the netlists that Magic extracts from the leaf cells (`benches/leaves.py`, after `make extracted-leaves`) | the same figures |
| `psr_extracted_card` | `python3 benches/sweep.py psr_extracted_card`, the same copy under the model card's resistor law | the same figures |
| `startup` | `python3 benches/sweep.py startup`, a transient from every node at 0 V up a supply ramp, against the running state | `final_err_pct`, `settle_us`, `release_share` |
| `startup_extracted_card` | `python3 benches/sweep.py startup_extracted_card`, the `startup` bench on the extracted leaf cells under the model card's resistor law | the same figures |
| `startup_offset_extracted_card` | `python3 benches/sweep.py startup_offset_extracted_card`, the same with the row's `sense_offset` in series with the gates of the start-up's sense | the same figures |

## How sign-off applies mismatch

A row with `samples = 40` makes `signoff` run the deck 40 times at the typical corner, or at the corners that the row names, each run in its own folder under `spec/BENCH/CORNER_sample_K`. In place of the kit's `tt` section of `libs.tech/combined/sky130.lib.spice` the header writes out its `tt_mm` section. That section includes the same model files and sets `MC_MM_SWITCH=1`. At ss the header keeps the ss corner's model files, with its high resistor and capacitor, and sets the same switch. Run K carries `.option seed=K`, for K from 1 to 40. The row's sigma is the sample standard deviation of the 40 figures. Runs without samples use the `tt` section and seed 1.

ngspice draws every random term afresh for each device instance as it expands the netlist, so each unit of a test instance gets its own threshold shift, and one seed gives the same draws for the same netlist. The draws follow the order of expansion, which is a hazard. A dummy added to a schematic, or the renumbered devices of an extracted netlist, give other draws under the same seed, so only the statistic compares between netlists, never one sample.

## Mismatch in the kit's models

In the combined continuous library the subcircuit of each MOSFET passes one random term to its BSIM4 model, a threshold shift.

    delvto = (corner shift) + sw_mm_vth0_<device> * mismatch_factor * MC_MM_SWITCH * AGAUSS(0, 1, 1) / sqrt(l * w * mult)

The constant `sw_mm_vth0_<device>` stands under "Matching constants" in the library's global model file, and w and l are in µm. The threshold of one device then spreads with the standard deviation A_VT / sqrt(W L M), where A_VT is that constant. The oxide-thickness and mobility terms are commented out in the models, so no current factor varies, and no other parameter of these two devices has a random term. A device of N parallel units shifts by the mean of its units' shifts, so its sigma is that of one unit divided by sqrt(N).

## Hand calculation

`analysis/mismatch.py` reads the `tt_mm` section of the kit's library, every model file that it includes and its switches, and finds the subcircuit of each device. It evaluates the `delvto` expression with the random term at its mean and at plus and minus one sigma, so the constant, the switches and the area law all come from the model files. It fails if any other parameter of the device carries a random term, or if a parameter that `delvto` uses does. It reads the unit size from the leaf's subcircuit and the units of each device from the test instance's schematic.

At equal currents each gate of the pair follows its own side's threshold, so the offset is the threshold difference, with a sigma of σ_unit sqrt(1/4 + 1/4). A mismatch of the current factor would add a term in Id/gm, and the kit has none. In the mirror, D1 at a fixed current moves the gate voltage with its own threshold, and D3's current then moves by gm times the difference of the two thresholds. So σ/µ of the ratio is (gm/Id of D3) times σ_unit sqrt(1/4 + 1/2). The script takes gm/Id from an operating point of the bench deck itself on the schematic at tt without mismatch, with prints of each unit's gm and id added to its control block.

The script then runs each bench deck once for each sample of its row as `signoff` does, with the `tt_mm` section, the same seeds, the leaf and the schematic of the test instance, in one ngspice run of one thread each. Its figures equal those of `signoff sim signoff/primitives.toml pair --schematic --samples 40` (and `mirror`) at commit 16ecc40 sample for sample.

`python3 analysis/mismatch.py` at commit 16ecc40 printed these figures. The last row comes from `python3 analysis/mismatch.py --samples 1000` at the same commit.

| Figure | Pair | Mirror |
|---|---|---|
| A_VT of the device (mV·µm) | 5.456 | 5.856 |
| σ of one W 2 L 2 unit (mV) | 2.728 | 2.928 |
| Units of the two devices | 4 and 4 | 4 (D1) and 2 (D3) |
| σ of the threshold difference (mV) | 1.929 | 2.536 |
| gm/Id at tt (1/V) | 26.21 | 15.19 (D3) |
| Hand figure | 1.929 mV | 0.03851 |
| 40 samples | 2.197 mV | 0.03516 |
| 40 samples over the hand figure | 1.139 | 0.913 |
| 1000 samples over the hand figure | 1.035 | 0.992 |

The pair's gm/Id shows that it works in weak inversion, and the mirror's units in moderate inversion.

## On the extracted netlists

Sign-off simulates the extracted netlists, whose renumbered devices draw other samples than the schematic under the same seeds. At commit 519678a we ran `signoff run signoff/primitives.toml` for the rows' 40 samples, and `signoff sim signoff/primitives.toml pair --samples 300` (and `mirror`) for a closer look.

| Run | Pair offset σ (mV) | Mirror σ/µ |
|---|---|---|
| `signoff run`, 40 samples | 2.423 | 0.04040 |
| `signoff sim`, 300 samples | 1.946 | 0.03785 |
| 300 samples over the hand figure | 1.009 | 0.983 |

The pair's 40-sample figure is 1.26 times the hand figure, inside the 99 % spread of a 40-sample sigma that the test below allows, and 300 samples come within 1 % of the hand figure. The extracted wiring adds no mismatch of its own, because the kit's only random term is the threshold.

## Test

`tests/test_mismatch.py` runs the script and compares each 40-sample sigma with its hand figure. The ratio must lie between 0.716 and 1.296. For n samples of a normal figure, (n − 1) s² / σ² follows the chi-square law with n − 1 degrees of freedom. With 39 degrees 99 % of that law lies between 20.0 and 65.5, so 99 % of 40-sample sigmas lie between 0.716 and 1.296 times the true sigma. A hand figure wrong by a factor of 2 falls far outside, and the 1000-sample rows show that the hand figures are right to a few per cent. The seeds are fixed, so the test gives the same figures on every run.

The test also fails the script on a missing library, a missing or garbled model file, a section without mismatch, a random term it does not model, and an ngspice that is missing, fails, or prints no figure or one that is not a finite number. A case just past each bound of the spread must fail the comparison.

## pnp

The bench holds the common base and collector of the 3 x 3 PNP array at ground and feeds each emitter its own current. The centre unit on E1 then runs at eight times the current of each of the eight units around it on E8, and the difference of the two emitter voltages is PTAT. The binding row `pnp_dvbe` asks for 51.1 to 56.5 mV at tt, ss and ff, all at 27 °C. To first order the difference is φt ln 8.

### Hand calculation

`analysis/pnp_dvbe.py` reads the card of sky130_fd_pr__pnp_05v5_W3p40L3p40 from the kit's combined continuous library, with the typical switches and parameters that sign-off also simulates with. The card is a level 1 Gummel-Poon model with its reference temperature at 30 °C, so the script first scales it to the bench's temperature as ngspice does, NF with tnf1 and tnf2 among the rest. It then solves the DC equations for one unit that carries the current of E1 and one that carries an eighth of the current of E8. Each emitter current splits into a collector and a base current, through IS, BF, ISE and NE, the Early voltages, IKF, and the drops on RE, RB and RC. The script also runs this deck on the schematic in ngspice, as sign-off does, and prints both figures.

Two parts make most of the step from NF φt ln 8. The reverse Early voltage VAR is only 4.3 V, so the base charge q1 = 1 / (1 − VEB/VAR) grows noticeably with VEB. E1 sits at the higher VEB, so q1 cuts its collector current more than that of E8, and E1 needs a little more VEB to carry its current. The base current is the other part. Its non-ideal term ISE, with NE 1.64, takes a larger share of the emitter current at the lower current of E8 (8.84 nA at each unit of E8, against 65.65 nA at E1), so E8's collector carries less than an eighth of E1's, and the difference grows again. The script takes out each part in turn and prints what the difference loses.

| Figure | Value (mV) | Run |
|---|---|---|
| φt ln 8 | 53.785 | A |
| NF φt ln 8, with NF 1.000882 | 53.832 | A |
| Part of the step from VAR | 0.384 | A |
| Part of the step from the base current | 0.143 | A |
| Part of the step from IKF | 0.052 | A |
| Part of the step from RE, RB and RC | 0.009 | A |
| Overlap of the parts | 0.004 | A |
| Gummel-Poon, VEB(E1) − VEB(E8) | 54.424 | A |
| ngspice on the schematic at tt | 54.423 | A, B |
| Sign-off on the extracted netlist at tt | 54.423 | C |
| Sign-off on the extracted netlist at ss | 54.447 | C |
| Sign-off on the extracted netlist at ff | 54.398 | C |

| Run | Command | Commit |
|---|---|---|
| A | `python3 analysis/pnp_dvbe.py` | 049befb |
| B | `signoff sim signoff/primitives.toml pnp --schematic --corner tt` | fbecebb |
| C | `signoff run signoff/primitives.toml` | fbecebb |

In run A the Gummel-Poon figure and ngspice agree to 0.001 mV, and φt ln 8 lies 1.2 % below ngspice.

### Test

`tests/test_pnp_dvbe.py` runs the script and requires the Gummel-Poon figure to agree with ngspice within 0.02 mV, and φt ln 8 to lie within 2 % of it. The first bound leaves room for ngspice, which stops its operating point at its default tolerances, and it is seven times smaller than the base current's part, the smallest part that it must see. The test checks that the script's figures without the base current and without VAR both fall outside it. The second bound fails a factor of 2 and swapped emitters. The test also fails the script on a missing library, a card without nf or is, a garbled expression, a parameter that the hand calculation does not model, and an ngspice that is missing, fails, or prints no figure or one that is not a finite number. A case just past each bound must fail the comparison.
