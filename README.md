# ivcornerfit

ivcornerfit re-characterises the lpflow cells of sky130_fd_sc_hd at corners for which the kit ships no Liberty. It runs ngspice on a sparse sample of input-slew and load points for each timing arc, fits the stage-delay model of the textbook chapter on propagation delay and capacitive loading (sections 7.8.7 and 7.9.2) with an input-slew term, fills NLDM tables from the fit, and proves the tables against direct ngspice runs at points that the fit never saw. A cell is written only when every such point agrees. Every run simulates the kit's plain SPICE netlist of the cell, which carries no wiring capacitance and no junction areas or perimeters, so the tables are faster than the laid-out cells. One Liberty file is written per cell and corner, and make merges them into one library per corner that OpenSTA and Yosys read.

## 1 Set-up

Two commands do all the set-up on a fresh machine. Each first runs `scripts/install-tools`, which installs the Debian packages of ngspice and Yosys where they are missing and stops if OpenSTA or `signoff` is not on PATH, and then makes a Python 3.11 virtual environment in `build/venv` with the package and the numpy and scipy releases that `constraints.txt` names, because the fit's last bits follow those releases (section 2.6).

| purpose | command |
|---|---|
| main job: characterise, audit and write the library of a corner | `make lib` (`CORNER=tt_025C_1v80` by default) |
| proof: the same with the full holdout of every cell required | `make proof` |
| proof at several corners, the validation corner first | `make proof-corners CORNERS="tt_025C_1v80 tt_025C_1v50 ss_125C_1v60"` |
| corner study of the method's defaults (section 3.6), not part of CI | `make corners`, then `make corners SET=judging STUDY_SETS="choosing judging"` |
| tests | `make test` |

The package can also be installed from a wheel (`pip install .`), which carries `cells.toml` and every deck template, so that `ivcornerfit characterise CELL --corner C --build DIR` runs from any folder. A template missing from the installed package stops the run with its name and folder.

`.ci/run` is the CI job. It proves both new corners absent from the kit, runs the tests, builds the validation corner tt_025C_1v80 and the new corners tt_025C_1v50 and ss_125C_1v60 with `make proof-corners` from an empty cache, runs the checks of section 5 at each corner and `signoff`, and prints the pending list. It runs one make job and one pytest worker per core (`nproc`), and every ngspice run keeps to one thread.

## 2 Operation

The flow runs per cell and corner, in this order. The reference inverter clkinvkapwr_1 comes first at each corner, because every other cell's drive θ is fitted against its τ_P and effort g.

| step | command | writes |
|---|---|---|
| characterise | `ivcornerfit characterise CELL --corner C` | `build/fit/C/CELL.json` (stage parameters, training points, filled tables) |
| audit | `ivcornerfit audit CELL --corner C` | `build/audit/C/CELL.json` (worst error of each table at 9 to 12 points per arc, accept or leave out) |
| holdout (proof only) | `ivcornerfit holdout CELL --corner C` | `build/holdout/C/CELL.json` (the same over the full holdout) |
| Liberty | `ivcornerfit liberty CELL --corner C [--proof]` | `build/lib/C/cells/CELL.status`, and `build/lib/C/cells/CELL.lib`, a complete one-cell library, only for an accepted cell |
| merge | `ivcornerfit merge --corner C --output FILE [--proof]` | `build/lib/C/ivcornerfit__C.lib` |
| hand checks | `ivcornerfit hand-check --corner C` | `build/handcheck/C.json` (section 2.5, with the max_capacitance runs) |
| side report | `ivcornerfit report --corner C --output FILE` | θ, g, p, run counts, holdout per table (the audit's after `make lib`) and the hand checks |

`ivcornerfit corners` lists the shipped hd corners of the installed kit, and `ivcornerfit corners --absent tt_025C_1v50 ss_125C_1v60` prints the proof that each named corner is absent. It exits non-zero if a named corner is shipped (tt_100C_1v80, for example) or a name is not of the form PROCESS_TEMPC_VvMM. A corner whose temperature lies outside -40 to 125 C is characterised all the same, and both the library's header comment and the side report flag its tables as an extrapolation. The three corners of CI lie inside that range, and the side report says so.

### 2.1 Measurement

Delay and slew thresholds, slew derate and units are read from the header of the kit's tt_025C_1v80 Liberty (50 % delay, 20 % to 80 % slew, derate 1.0, 1 ns, 1 pF), and the index grids from the same file. No table value of a shipped file is read. The decks in `src/ivcornerfit/decks/` drive every pg pin, KAPWR included, and load the kit's combined model library with the corner's process section. One ngspice process per arc is kept alive in pipe mode for the whole sampling loop, so the models are loaded once. Every run folder holds a `.spiceinit` with `set num_threads=1`. Results are cached under a hash of the single-point deck, the subcircuit, every model file that the `.lib` section reaches, and the ngspice version. A missing, failed or garbled measure, or any ngspice error, fails the run and is never cached. Model warnings are counted.

The maximum time step is a tenth of the input ramp and of the measured output transition. A point whose transition shows the step too coarse is run again at the finer step, and a point whose output has not settled to within 1 % of its rail is run again with a doubled window. After six attempts the point fails.

### 2.2 Model

For one output edge the step delay is d_step = τ_P · (p + g · h / θ), with h = C_L / C_G and C_G the full-swing input capacitance of clkinvkapwr_1 at the corner. θ is fixed to 1 for clkinvkapwr_1 and g to 1 for the falling edge of the inverter family. The delay at input transition s is d_step + s · k(r), where k(r) is a logistic step in ln r between a slow-input and a fast-input limit. Its 10 % to 90 % rise must span at least the widest slew interval of the grid, so that no step hides between sampled slews. r is the stage's own lag over the input slew, r = ((1 − w) · τ_P p + w · τ_P g h / θ) / s, and the load weight w between 0 and 1 is fitted per table. With w = 1/2 this is r = d_step / s up to a constant factor, the ratio form of the first builds. Under a slow ramp the output switches while the input is still moving, and the lag it then needs is set by the load and the stage's own output capacitance, which is not the one that the parasitic part of the step delay implies. At sf_100C_1v65 the ratio form left clkinvkapwr_1's cell_fall 3.20 of the bound off at 1.5 ns and 3.6 fF, and its fitted slow limit already equalled the transfer curve's (section 2.5). The output transition has its own parasitic part and load slope, and its step part and slew part are combined as a q-norm, because under a slow input the two do not add. A thin-plate-spline surface through the training residuals corrects the model. It is clipped to 30 % of the model's value or 2 ps, whichever is larger, so a wrong θ shows as a miss.

An arc through two or more stages (every positive-unate arc here, and both arcs of inputiso1p_1) sees the input ramp only at its first stage, whose load is internal. The number of stages is read from the kit's netlist. For such an arc the delay's r is taken from the load-free part of the fit (w = 0), and the output stage's load term stands apart. The output stage is driven by the internal node, which under a slow input ramps with the input, so the delay adds the output stage's own lag, s · k_out / (1 + r_out / r_0) with r_out = τ_P g h / (θ s), which fades once the output stage's load term outgrows the slew. k_out and r_0 are fitted per table. Transitions of every arc take the load weight of a one-stage arc. `make slew-form` fits every arc of the three two-input and buffer cells in the ratio form with either r on the same training points and writes the figures to `reports/slew_form_tt_025C_1v80.md`, and `make slow-input` trains clkinvkapwr_1 and both arcs of inputiso1p_1 in both forms from the recorded runs of every kit node at sf_100C_1v65 and ff_125C_1v95 and writes `reports/slow_input.md`.

A fit stands when its least-squares solution converges (scipy's least_squares at tolerances of 1e-15, within 20000 evaluations) and its correction, after clipping, brings it within 0.5 of the bound at every training point. A fit that does not stand leaves its cell out with the arc and the reason, and the other cells of the corner are still written.

Two terms can fade out at the optimum: a transition's fast-input share, the fast limit of its k(r), and the output stage's lag of a two-stage delay, which is fixed at k_out = 0 with ln r_0 = −3 where it fades. Through two stages the output's transition owes nothing to a fast input's, so that share reaches zero. Where it then changes sign inside the sampled range, |s · k| in the q-norm has a kink, and least_squares creeps along it to its evaluation count. In a rerun of the corner study at commit f176dc2, every fall_transition that stopped so had its fast limit between −0.044 and 0 when refitted to 3000 evaluations. A transition fit that reaches its evaluation count is therefore fitted again in reduced form, with the fast limit fixed at 0 and every other parameter free, from the same start and at the same tolerances. Fading is decided by the residuals: the reduced form stands for the fit when it converges and its root mean square miss per training point, in bounds, exceeds that of the full fit where it stopped by no more than 0.01, a prior's shape pulls left aside. It is then judged at its training points like any other fit. The fit record names the faded term and its value under `faded`, with the two root mean squares under `fade`. A fit that reaches its evaluation count for any other cause, a one-stage delay's or one whose reduced form stops too or fits worse, does not stand. A two-stage delay that stops is fitted again the same way with its output stage's lag fixed. A fit that converges in full keeps the full form, so its tables are unchanged. A prior whose fit ended in reduced form carries no slew-term shape, because the rest of its slew term lay in a valley that the faded term left flat: at a new corner the whole slew term starts from the neutral values and is fitted in full, with no pull towards the prior. Its correction surface is still carried.

The reference inverter gives τ_P, C_G and the inverter family's rising g. Its training check waits until its four fits have converged. When one then misses a training point, clkinvkapwr_1 alone is left out with its miss, and its fit record keeps the converged stage parameters and figures under `fit_failed.converged`. The other cells of the corner are characterised against them, and the hand check of τ_P runs from them. The corner stops only when they cannot be had: a fit of the reference that does not converge, or a load slope (τ_P, C_G, g or θ) that is not finite and positive.

Each arc starts with 12 points of the kit's 7 by 7 grid (the four corners and a maximin design from seed 20261219). After each fit, the four untrained nodes where the leave-one-out fits disagree most with the full fit are added, until the arc holds its training count, 36 points by default (`POINTS=N` sets it). No stop rule ends training early. The rule of the first build, every leave-one-out error below half the bound, never held, because leaving out a node on the grid's edge is an extrapolation.

### 2.3 Validation corner as prior

At a new corner every arc carries the fit of the same arc at tt_025C_1v80, which `make` characterises first in the same build at its default count. The prior is carried in the chapter's normalized coordinates x = ln(s / τ_P) and y = ln(g · h / θ), in which the two corners differ mainly by τ_P, θ and p. Its correction surface is evaluated at the validation corner's point with the same x and y, held at the edge of that corner's grid, and scaled by the new corner's bound. Intercept, load slope and the slew term are fitted from a first sample of 8 points (the four corners and a maximin design), against the measured values less the carried correction. The slew term's slow and fast limits are free, and so is a delay's centre. Its other limits are pulled towards the prior's by one residual each, with a spread of 0.5 for the centre (in ln r), 0.5 for ln steepness and 0.25 for ln q, so a small sample keeps the prior's shape and a large one can move it. The load weight and the output stage's lag start from the prior's values and are free. Only the change of the correction is then fitted through the residuals. The 30 % cap applies to the carried part and the change together, against the new corner's stage model, so a wrong θ still shows. Refinement adds four points per round up to 36 points by default (`PRIOR_POINTS=N`), the arm of the corner study of section 3.6 that wrote the most cells over its choosing set in the load form. At 20 runs the free load weight and output lag are not yet held by the sample, and the same study wrote 48 of 96 cell corners there (section 6).

A fit with the prior that cannot stand at its own training points drops the prior. The arc then trains again as at the validation corner, from its 12 first points up to its count without a prior, and the runs of the prior's own picks are kept in the record as dropped. The choice reads only training points, and `make lib` and `make proof` share the fit records. A prior record that is missing, unreadable, of another cell or arc, from any corner but tt_025C_1v80, trained to another count than 36, from a changed netlist (`--netlist`, or a netlist whose digest differs from the kit's), or itself trained with a prior stops the characterisation with its reason. `PRIOR=none` trains a new corner without the prior, and `PRIOR=FOLDER` takes the fit records of another build. The training settings are kept in `build/fit/C/training.settings`, so a change of count or prior characterises again.

### 2.4 Tables, audit and holdout

Tables are written on the kit grid with every geometric midpoint, and a row or column is inserted wherever linear interpolation along one axis uses more than 0.1 of the bound, up to 25 points per axis. The holdout runs the kit's plain netlist at every grid node that the fit never saw, at two points inside each of the 36 kit grid cells (at 0.3 of the cell in ln s and 0.7 in ln C, and mirrored at 0.7 and 0.3, off every dense node), and at the largest slew with the load of max_capacitance unless that is the grid's largest load, whose node training always holds. The table, interpolated bilinearly as OpenSTA does, must lie within 5 % or 2 ps of each run, whichever is larger. An arc that misses keeps its cell out of the library, and the cell is listed in `signoff/pending` with its worst point and error.

The holdout's runs are the reference of the bound, so their own step error must stay inside it. For each table of an arc, its worst holdout point and the point whose run took the largest time step against that figure's bound are run again with the maximum time step and step rule four times finer, and no figure may move by more than 0.1 of the bound, taken on the finer run. An arc past that runs its whole holdout at the finer step and is judged on those runs. The holdout record keeps each arc's step check, the side report gives every arc's share and the corner's largest, and `make check-runs` counts the extra runs.

The holdout proves the method and costs more runs than a sweep, so it is run by `make proof` and in CI, and not by `make lib`. Every build runs an audit instead, which judges each arc's tables by the same bound at points that neither the fit nor the holdout uses, placed where the fit is least determined. Its candidates sit at 0.08, 0.3, 0.7 and 0.92 of each kit grid cell in ln s and ln C, apart from the holdout's two positions, at least 0.05 of a dense interval from every dense node, and never just off a trained node. The first 9 points go, in this order, twice into the kit cell where the slowest slew meets the smallest load, just off the two untrained nodes of the slowest-slew edge and the two of the smallest-load edge that lie nearest that cell, once each into the slowest-slew row and the smallest-load column, and once into one of the three other corner kit cells. Within each place the candidate where the leave-one-out fits of training disagree most with the full fit is taken, and that spread is kept in the fit record. A point whose error lies past 0.7 of the bound (the fit's 0.5 and interpolation's 0.2 of the budget) and within the bound adds the nearest candidate on each side of it, towards smaller loads, slower slews, faster slews and larger loads in that order, up to 3 more points per arc and never past 48 runs of training, a dropped prior's runs and audit together, one below the 49 runs of a 7 by 7 sweep. The audit therefore runs 9 to 12 points per arc, and only an arc whose dropped prior left it more than 39 training runs can pass 48 with its first 9. A point past the bound ends the audit, because the cell is then left out. Every audit and holdout record holds the sha256 of the fit record that it judged, and a record of another fit stops the Liberty step.

A holdout record of the current fit, left by `make holdout`, judges the cell in `make lib` as well, so the two modes never disagree on one fit. The status file of each cell names what judged it, as the table shows. `merge --proof` refuses any status that does not name the holdout, and `make check-theta`, `make check-hand` and `make report` read the records that the status names.

| build | cell accepted | cell left out |
|---|---|---|
| `make lib` | `accepted by audit` | `left out by audit: ...`, then `judged by audit` |
| `make proof` | `accepted by audit and holdout` | one `left out by audit: ...` or `left out by holdout: ...` line per miss, then `judged by audit and holdout` |

max_capacitance is the load at which the filled transition at the largest slew reaches max_transition (1.5 ns), and no more than the grid's largest load. `make check-hand` confirms it at each corner with one direct run of every arc of the output at that load and the largest slew, on the kit's plain netlist. The largest transition of those runs must lie within 5 % or 2 ps of max_transition where max_capacitance lies below the grid's largest load, and must not exceed max_transition by more than that bound where it is the largest load. The runs are taken from the run cache when the holdout or training already holds the point.

`NETLIST_<cell>=FILE` characterises one cell from a netlist of its own (for example `make proof CORNER=tt_025C_1v80 CELLS=sky130_fd_sc_hd__lpflow_clkinvkapwr_4 NETLIST_sky130_fd_sc_hd__lpflow_clkinvkapwr_4=FILE`), while its audit and holdout still run the kit's netlist, so a changed netlist is judged against the kit's. The path and sha256 of the file are kept in `build/fit/C/CELL.netlist`, so a new file, an edit of it or a return to the kit's netlist characterises that cell again. The validation corner's fits are always made from the kit's netlist, because they serve as the prior.

Each cell is written with its function as in the kit's Verilog view, timing_sense derived from the function, and `clock : "false"` on every input. An arc of a two-input cell is written twice with the same tables, once with `when` and `sdf_cond` set to its side state and once without a condition. The isolation cells carry is_isolation_cell, isolation_cell_enable_pin (SLEEP) and isolation_cell_data_pin (A), and the kapwr cells always_on with KAPWR as backup_power. Every cell carries the kit's cell_footprint of its family (for example `sky130_fd_sc_hd__clkinvkapwr`), which OpenROAD's resizer needs to swap one drive strength for another. `cells.toml` gives it once per family, and a test holds it to the kit's tt_025C_1v80 library. The writer fails if a cell's written group lacks an attribute that `cells.toml` gives it, and it refuses a cell without a footprint.

### 2.5 Analytic model and hand checks

`src/ivcornerfit/analytic.py` holds the closed forms of the textbook chapter: the RC inverter delays t_LH = 2 R_P C_GC and t_HL = 2 R_N C_GC, the average stage delay t_apd = t_ipd / 2, the fan-out and path sums up to t_path = t_apd · Σ (m_i + f_i) / θ_i, and the cascaded-driver optimum. Its tests reproduce Examples 7.8-1, 7.9-1 and 7.9-4 to the digits the chapter prints. The optimum stage count is whichever of the floor and ceiling of ln(C_L / C_G), never below 1, gives the smaller n · α.

The hand checks compare the fitted stage parameters with ngspice runs that the fit never used, and max_capacitance with a direct run at that load. All but the last row are run by `make check-hand`, and a check that cannot run, or misses without a pending row that lists it, fails the build. The table gives them.

| check | fitted side | ngspice side | limit |
|---|---|---|---|
| reference stage at h = 1 | t_LH and t_HL of clkinvkapwr_1 from τ_P, p, g and the slew term at a load of C_G | clkinvkapwr_1 driven by a ramp into a capacitor of C_G, at 0.023 ns and 0.282 ns | 10 % |
| reference t_apd | t_apd = (t_LH + t_HL) / 2 of the same figures, formed in the analytic module | clkinvkapwr_1 driving a copy of itself, which drives a third copy, at the same slews | 10 % |
| path sum | Σ τ_P (p_i + g · h_i / θ_i) plus each stage's slew term at the transition of the stage before it, with h_i the next input's capacitance over C_G | clkinvkapwr_1, _4 and _16 into 0.2 pF, driven at 0.01 ns and 0.651 ns | 10 % |
| max_capacitance | max_transition, reached by the filled transition table at max_capacitance and the largest slew | each arc of every written cell's output at that load and slew (section 2.4) | 5 % or 2 ps |
| slow-input limits | the slow limit of k(r) of clkinvkapwr_1's four tables (its magnitude for a transition) | the DC transfer curve: s · (V_50 − V_DD / 2) / (0.6 · V_DD) for a delay with a rising input (the sign turns for a falling one) and s · \|V_80 − V_20\| / (0.6 · V_DD) for a transition | 0.025 of the slew |

Each limit of the first three rows is the specification's bound for whole timed paths. A factor of 2 in τ_P, p and g taken from the other edge, and a swapped slew term each move a reference figure past it. The fastest slew is not used for the reference stage, because at 0.01 ns the stage model without its correction lies 12 % under the run on the falling edge. A real input loads a falling output less than its full-swing charge does, so t_apd is judged against the copy and the single edges against the capacitor. The chapter's own step sum, without the slew terms, falls 30 % to 66 % short of ngspice and is reported beside the hand sum, not judged.

The slow-input limits are checked by `make check-theta` (`ivcornerfit second-route`). Each arc's DC runs, the drive runs of section 5 with the output held and this sweep of the unloaded copy beside it, share one live ngspice session, so the models are loaded once per arc. One DC sweep of every arc (an unloaded copy of the cell in `decks/drive.sp`, the related input from 0 to V_DD in 2000 steps, side inputs at the arc's side state, every pg pin driven) gives V_20, V_50 and V_80, the input levels that hold the output at the library's slew and delay thresholds. A curve that crosses a level other than once fails with the arc and the level. The levels are a second route only and never enter a fit. At tt_025C_1v80 they give −0.052 for clkinvkapwr_1's cell_fall and 0.056 for its transitions, so a swapped edge or a factor of 2 moves a limit by 0.05 or more. The kit's slowest slew of 1.5 ns does not reach the static regime at the corners of CI, so a fitted limit is an extrapolation there, and a row that misses stands on the pending list as a listed miss with its difference (section 6). A failing row of the reference stage or of the path sum can be listed the same way, and a listed row stands only while its error stays within one percentage point of the recorded one.

### 2.6 Reproducible tables

A build gives the same tables from the same runs on any machine. ngspice prints 7 significant digits, so two machines whose runs differ at all differ by at least one step of the last digit (one print quantum). `tests/test_reproduce.py` refits every arc of every cell at tt_025C_1v80, tt_025C_1v50 and ss_125C_1v60 from its recorded training runs, with each figure moved by one print quantum, up or down from a fixed seed and then the other way. It also replays each arc's whole training, with its refinement picks, from a recorded run at every kit node (at tt_025C_1v80 clkbufkapwr_8 at four seeds and every other arc at one, at the new corners every arc at one, always with both signs). No written table entry may move by more than 0.1 % or 0.05 ps, whichever is larger, a tenth of signoff's rebuilt bound. The unperturbed refit must also give the committed library's tables to the same limit, so a machine whose fit lands elsewhere fails the tests before it writes a library.

At a new corner each cell of a training case carries the prior that `characterise` read: the fields of the validation corner's fit record that the prior reader uses, with the corner, runs and reason that the new corner's fit record names. The refit and the replay pass it through the same reader and give each arc its priors as `characterise` does, so a replay drops a prior that cannot stand, and an unperturbed replay that keeps or drops the prior otherwise than the build fails. The recorded prior's own runs are not moved by the test. A node case names its prior by the sha256 of that fit and takes it from the training case of its corner, and a case whose prior is missing, garbled, of another cell or corner, or read otherwise than the build recorded is refused with its reason. `ivcornerfit reproduce CASE [--nodes FILE ...] [--seeds N,N] [--library FILE]` gives the same figures for a recorded case, and `tests/cases/make_reproduce_case.py` and `tests/cases/make_node_case.py` record the cases from a build. The design review (section 9) gives the replays of all eight arcs at 16 seeds before and after the fits ran to convergence.

The numeric libraries run on one thread (`OPENBLAS_NUM_THREADS`, `OMP_NUM_THREADS` and `MKL_NUM_THREADS` are 1), and the side report names the ngspice, numpy and scipy versions, their BLAS and the processor of the build, so a difference between two builds can be traced to its machine. OpenBLAS and numpy otherwise choose their kernels by processor, and the fit is sensitive to that: from the same ngspice runs, to the last digit, an Intel Xeon and an AMD EPYC made different refinement picks for inputiso1p_1's SLEEP arc at tt_025C_1v80, and on the AMD EPYC OpenBLAS's Sandybridge kernels gave that arc other tables than its Haswell kernels. The package, which the tests and every script load ahead of numpy, therefore holds OpenBLAS to its Haswell kernels (`OPENBLAS_CORETYPE=Haswell`) and numpy to no AVX-512 dispatch (`NPY_DISABLE_CPU_FEATURES`), which every x86-64 machine with AVX2 runs. This was measured on the AMD EPYC only, where the pin changes no table; the same tables on an Intel Xeon with the pin have not been shown. A machine without AVX2 and FMA keeps its own OpenBLAS kernels, because OpenBLAS runs a forced core without checking it, and a numpy that still dispatches AVX-512 kernels stops the fit with its release and targets. The releases matter as much as the kernels: a refit of the recorded ss_125C_1v60 case under scipy 1.16.3 against 1.17.1 changed every fit and moved inputiso1p_1's SLEEP->X fall_transition by 0.51 %, so `make venv` installs the releases of `constraints.txt`, and a test holds the running ones to it. The side report's BLAS column names the OpenBLAS core asked for and numpy's dispatch targets.

The fit's own cost is cut without changing its arithmetic. least_squares takes its finite-difference Jacobian from scipy's own step rule, and a map given as its `workers` evaluates every shifted parameter set in one batched call, each row with the same operations as a set alone. The prior's carried correction is kept for its last few points and coordinates, which most fits evaluate thousands of times. A proof build of the three corners of CI before and after this change wrote byte-identical libraries and fit records on the AMD EPYC (section 3.3), and `tests/test_fit_cost.py` holds a batched fit to scipy's plain one within a tenth of signoff's rebuilt bound.

## 3 Results

The figures below come from the proof build of commit 41d1d7e on an Intel Xeon (`make proof-corners` with two make jobs, the load form of section 2.2 with the prior trained to 36 runs), except where a section names another run. The committed samples were written again by a proof build of the source that pinned the numeric kernels (section 2.6), on an AMD EPYC with four make jobs, and the `.ci/run` of commit 1429b78 on a clean clone of the same machine with eight cores wrote them again byte for byte; its side reports are the committed ones. Against the samples of 41d1d7e only inputiso1p_1's SLEEP->X tables moved by more than the last printed digit (by up to 0.69 % at tt_025C_1v80, and by one more dense slew point at tt_025C_1v50), because the two processors' kernels made different refinement picks for that arc, and the figures of that arc below are those of the new build. Its three libraries are the committed samples `lib/ivcornerfit__tt_025C_1v80.lib`, `lib/ivcornerfit__tt_025C_1v50.lib` and `lib/ivcornerfit__ss_125C_1v60.lib`, and its side reports `reports/tt_025C_1v80.md`, `reports/tt_025C_1v50.md` and `reports/ss_125C_1v60.md`. The study of the slow-input forms is `reports/slow_input.md`, that of the slew-term forms through two stages `reports/slew_form_tt_025C_1v80.md`, the sparsity study `reports/sparsity.md` and the corner study `reports/corners.md`.

### 3.1 Accuracy at tt_025C_1v80

The table gives the worst holdout point of each cell over its tables, as a share of the bound (5 % or 2 ps, whichever is larger). Each arc had 36 training runs and 85 or 86 holdout points (13 untrained grid nodes, 72 off-node points, and one at max_capacitance for the two cells whose max_capacitance lies below the largest load). No cell was left out. The directed audit of section 2.4 gave 9 points to every arc but isobufsrc_2's A arc, whose points past 0.7 of the bound added 3, and its worst point per cell lay between 0.25 and 0.74 of the bound.

| cell | worst arc and table | worst (bound) | error | point (slew, load) |
|---|---|---|---|---|
| clkinvkapwr_1 | A->Y cell_fall | 0.54 | -9.96 ps (-2.71 %) | 0.651 ns, 26.4 fF |
| clkinvkapwr_4 | A->Y cell_fall | 0.82 | -12.86 ps (-4.09 %) | 0.507 ns, 97.5 fF |
| clkinvkapwr_16 | A->Y cell_fall | 0.74 | +11.21 ps (+3.72 %) | 0.282 ns, 574 fF |
| clkbufkapwr_8 | A->X fall_transition | 0.41 | -1.49 ps (-2.03 %) | 0.836 ns, 52.6 fF |
| isobufsrc_2 | A->X cell_fall | 0.74 | -19.03 ps (-3.69 %) | 1.17 ns, 0.663 fF |
| inputiso1p_1 | A->X cell_fall | 0.57 | -18.12 ps (-2.85 %) | 0.836 ns, 46.9 fF |

Over every delay and slew table, signoff's reference check in the `.ci/run` of commit 1429b78 on a clean clone gave a median error of 11.3 % against the kit's tables over 18528 entries, as at commit 19c1b7f (limit 25 % for the plain netlists, which carry no wiring or junction parasitics), furthest for clkinvkapwr_16 at 21.5 %. Its logic, liberty and arcs items passed for all six cells, and its three planted faults were caught. τ_P is 12.52 ps and C_G 2.448 fF.

The drive check of section 5 runs each cell's output stage in DC and takes its current over clkinvkapwr_1's. In the `make check-theta` of the proof build of commit 41d1d7e, the fit's load-slope ratio met that current ratio within 1 % for clkinvkapwr_4 and _16, within 2 % for the rising edges of isobufsrc_2 and inputiso1p_1 and isobufsrc_2's SLEEP arc falling, and within 4.2 % for clkbufkapwr_8 rising. It missed for the falling edge of every two-stage arc, whose fit carries a load slope averaged over all slews: clkbufkapwr_8 by -7.1 %, isobufsrc_2's A arc by -16.3 % and inputiso1p_1's A and SLEEP arcs by -13.0 % and -10.0 %. θ at a step input, read from the written tables, met the current ratio within 3.3 % on every row, and it is held to the same 5 % on every row with no pending row allowed, so a swapped edge or a factor of 2 in the written tables fails whatever the fit ratio's listed misses say. A listed miss of the fit ratio stands only while its error stays within one percentage point of the error its pending row records. For one output edge both arcs of a two-input cell bias devices of equal width (isobufsrc_2's pull-downs, inputiso1p_1's output inverter), so the current ratio is that of the edge, and a stage taken from the other arc shows only where the two arcs' fits differ by more than 5 %. The written SLEEP capacitances meet the resistor-driven run within 2.3 % in their mean, with rise above fall in both routes.

| pin | capacitance (fF) | rise (fF) | fall (fF) | resistor run rise, fall (fF) |
|---|---|---|---|---|
| isobufsrc_2 SLEEP | 4.047 | 3.985 | 3.582 | 4.157, 3.591 |
| inputiso1p_1 SLEEP | 1.076 | 1.064 | 0.942 | 1.094, 0.956 |

### 3.2 Accuracy at the new corners

Both new corners were proved absent from the kit, and every cell was written at both. Each arc had 36 training runs with the validation corner's prior and 86 holdout points (13 untrained grid nodes, 72 off-node points and one at max_capacitance, which lies below the grid's largest load for every cell at both corners). The table gives each cell's worst holdout point as a share of the bound, and max_capacitance with the largest output transition of its direct run at the largest slew (1.5 ns) as a share of the bound around max_transition. The directed audit ran 9 points per arc, with a worst point per cell of 0.22 to 0.49 of the bound at tt_025C_1v50 and 0.26 to 0.38 at ss_125C_1v60.

| corner | cell | worst arc and table | worst (bound) | error | point (slew, load) | max_capacitance (fF) | direct run at max_capacitance |
|---|---|---|---|---|---|---|---|
| tt_025C_1v50 | clkinvkapwr_1 | A->Y cell_fall | 0.39 | -9.21 ps (-1.93 %) | 0.651 ns, 26.4 fF | 162.2 | rise 1491 ps, 0.12 |
| tt_025C_1v50 | clkinvkapwr_4 | A->Y cell_fall | 0.40 | +13.84 ps (+2.02 %) | 0.651 ns, 230 fF | 573.5 | rise 1491 ps, 0.12 |
| tt_025C_1v50 | clkinvkapwr_16 | A->Y cell_rise | 0.42 | -0.87 ps (-2.09 %) | 0.0531 ns, 8.38 fF | 2305.1 | rise 1499 ps, 0.01 |
| tt_025C_1v50 | clkbufkapwr_8 | A->X fall_transition | 0.50 | +0.99 ps (+3.81 %) | 0.363 ns, 4.25 fF | 766.5 | rise 1500 ps, 0.00 |
| tt_025C_1v50 | isobufsrc_2 | A->X fall_transition | 0.69 | +1.38 ps (+4.13 %) | 0.507 ns, 0.663 fF | 89.7 | SLEEP->X rise 1491 ps, 0.12 |
| tt_025C_1v50 | inputiso1p_1 | A->X fall_transition | 0.54 | +1.08 ps (+2.90 %) | 0.507 ns, 0.668 fF | 95.9 | SLEEP->X rise 1500 ps, 0.00 |
| ss_125C_1v60 | clkinvkapwr_1 | A->Y cell_rise | 0.36 | +13.27 ps (+1.80 %) | 0.651 ns, 71 fF | 124.7 | fall 1486 ps, 0.18 |
| ss_125C_1v60 | clkinvkapwr_4 | A->Y cell_rise | 0.50 | -10.29 ps (-2.50 %) | 0.651 ns, 67.5 fF | 497.5 | fall 1483 ps, 0.23 |
| ss_125C_1v60 | clkinvkapwr_16 | A->Y cell_fall | 0.40 | -28.66 ps (-2.01 %) | 0.282 ns, 2351 fF | 2007.7 | fall 1495 ps, 0.06 |
| ss_125C_1v60 | clkbufkapwr_8 | A->X rise_transition | 0.28 | -0.69 ps (-1.42 %) | 0.507 ns, 9.03 fF | 863.4 | rise 1499 ps, 0.01 |
| ss_125C_1v60 | isobufsrc_2 | A->X fall_transition | 0.45 | +0.98 ps (+2.27 %) | 0.507 ns, 1.7 fF | 101.8 | SLEEP->X rise 1495 ps, 0.07 |
| ss_125C_1v60 | inputiso1p_1 | A->X fall_transition | 0.42 | +0.89 ps (+2.11 %) | 0.507 ns, 0.668 fF | 108.1 | SLEEP->X rise 1500 ps, 0.00 |

At tt_025C_1v80 max_capacitance lies below the grid's largest load only for isobufsrc_2 (140.6 fF, direct 1499 ps) and inputiso1p_1 (142.2 fF, direct 1500 ps). The other four cells keep the grid's largest load, where the direct transition lies below max_transition (1084 ps to 1397 ps). At ss_125C_1v60 clkinvkapwr_4's max_capacitance is 497.5 fF, against the 784.6 fF of the tt grid, whose transition there would lie far past 1.5 ns. signoff's arcs check passed all 312 items over the three corners, and its reference check, which only the validation corner has, gave the kit median of section 3.1. In the `make check-theta` of the same build, θ at a step input met the DC current ratio within 3.5 % at tt_025C_1v50 and 3.2 % at ss_125C_1v60, where it lies 12.9 % above the width ratio for inputiso1p_1's falling edge. The fit ratio missed the current ratio on the same four falling edges as at tt_025C_1v80, from -5.0 % to -16.4 %, each a listed miss of section 6. The step check of section 2.4 gave largest shares of 0.108, 0.087 and 0.103 at tt_025C_1v80, tt_025C_1v50 and ss_125C_1v60. inputiso1p_1's A arc at tt_025C_1v80 and ss_125C_1v60 and isobufsrc_2's A arc at tt_025C_1v80 ran their holdout at the finer step, and every cell stayed written.

### 3.3 Cost

Each arc took one live ngspice session for training, one for the audit and one for the holdout, and each cell one batch run per input for pin capacitance. The table gives the direct runs per arc beside the 49 runs of a 7 by 7 sweep. The holdout proves the method and is run by `make proof` and in CI. In the `.ci/run` of commit 1429b78, as of 19c1b7f, `make check-runs` found the 3547 runs that the records of the three corners count equal to the entries of the run cache.

| arc | training | audit | holdout | sweep |
|---|---|---|---|---|
| every arc at tt_025C_1v80 (validation corner) | 36 | 9 to 12 | 85 or 86 | 49 |
| every arc at tt_025C_1v50 and ss_125C_1v60, with the prior | 36 | 9 | 86 | 49 |

The figures are those of the proof build of commit 41d1d7e. A user's `make lib` at a new corner therefore costs 45 runs per arc, with the prior or without it, and the first new corner also pays the validation corner's 36. In the ratio form the prior at 20 runs cost 29 to 32 runs per arc, but in the load form 20 runs leave the new terms of the slew term unheld (section 3.6), so the prior no longer saves runs. It is kept because it writes the most cells.

The next table gives the wall time of each cell's steps in the run of commit 9213a30, in the ratio form with the prior at 20 runs, two make jobs side by side.

| cell | arcs | characterise (s), tt_025C_1v80 / tt_025C_1v50 / ss_125C_1v60 | audit (s) | holdout (s) |
|---|---|---|---|---|
| clkinvkapwr_1 | 1 | 18 / 13 / 14 | 7 / 6 / 5 | 13 / 11 / 13 |
| clkinvkapwr_4 | 1 | 26 / 18 / 20 | 7 / 7 / 7 | 25 / 26 / 26 |
| clkinvkapwr_16 | 1 | 49 / 47 / 44 | 15 / 12 / 13 | 112 / 96 / 95 |
| clkbufkapwr_8 | 1 | 35 / 31 / 29 | 10 / 7 / 7 | 49 / 49 / 48 |
| isobufsrc_2 | 2 | 48 / 43 / 41 | 17 / 15 / 14 | 50 / 57 / 51 |
| inputiso1p_1 | 2 | 43 / 31 / 35 | 14 / 16 / 16 | 33 / 45 / 46 |

The table gives every step of `.ci/run` on a clean clone of commit 1429b78 with an empty HOME, once with eight cores and once pinned to two (`taskset -c 0,1`, so that `nproc` gives 2, two make jobs and two pytest workers), both on an AMD EPYC with nothing else running, beside the two-core budget of the plan. Both runs passed with SIGNOFF PASS (rebuilt 3 of 3, kit median 11.3 %). The column before gives the clean clone of commit 5346c65 pinned to two cores on the Intel Xeon of the earlier builds, with the one order dependency of its tests mended. That run took 3632 s, past the limit.

| step | budget on 2 cores (s) | 5346c65, 2 cores, Intel Xeon (s) | 1429b78, 2 cores (s) | 1429b78, 8 cores (s) |
|---|---|---|---|---|
| set-up and absence proof | 40 | 32 | 27 | 24 |
| tests (`make test`) | 600 | 1525 | 420 | 127 |
| `make proof-corners` of the three corners from an empty cache | 1440 | 1693 | 1059 | 433 |
| run counts | | | 1 | 2 |
| θ, drive, slow-limit and SLEEP capacitance checks | 150 | 186 | 101 | 59 |
| hand checks with the max_capacitance runs | 90 | 87 | 77 | 53 |
| side reports, timed paths, mapping, SDF and SPEF (reports only, the rest is not built) | 180 | 3 | 2 | 2 |
| signoff of the merged libraries with the planted faults, and of the one-cell files | 120 | 103 | 75 | 51 |
| signoff of committed family libraries (not built) | 60 | | | |
| pending-list check | 20 | 2 | 1 | 1 |
| whole `.ci/run` | 2700 | 3632 | 1763 | 752 |

Every step lies inside its row. The tests fell because each refit and replay that several tests judge is made once per session and shared by the pytest workers, where every worker used to make all the new corners' refits and replays again with two processes of its own, and because the fit takes its finite-difference Jacobian in one batched call and keeps its carried prior (section 2.6). The same change took the proof from 1208 s to 1058 s in two-core runs of the source before and after it on this machine, with other jobs on the other cores and the same libraries written. The θ checks fell because each arc's drive runs and transfer sweep share one ngspice session, whose model load takes about 7 s. The first time-step guess still ignores the cell (`project:step_guess`), and the proof's runs are the next lever when the parts still to come need room. The suite passed on one, two and eight pytest workers and in reverse order on one and two (section 5).

### 3.4 Hand checks

The reference stage is clkinvkapwr_1 at h = 1. The table gives its fitted stage model against the run into a capacitor of C_G (t_LH and t_HL) and against the run driving a copy of itself (t_apd).

| slew (ns) | figure | fit (ps) | into C_G (ps) | into a copy (ps) | error (%) |
|---|---|---|---|---|---|
| 0.0231 | t_LH | 28.58 | 28.35 | 27.59 | +0.82 against C_G |
| 0.0231 | t_HL | 31.08 | 30.73 | 26.56 | +1.14 against C_G |
| 0.0231 | t_apd | 29.83 | 29.54 | 27.08 | +10.17 against the copy, a listed miss |
| 0.282 | t_LH | 102.85 | 101.79 | 102.38 | +1.04 against C_G |
| 0.282 | t_HL | 77.54 | 77.04 | 66.32 | +0.66 against C_G |
| 0.282 | t_apd | 90.20 | 89.41 | 84.35 | +6.94 against the copy |

The falling output of clkinvkapwr_1 is 16 % slower into a capacitor of C_G than into a copy of itself at both slews, while the rising one differs by 3 % or less. The fitted model meets the capacitor runs within 1.2 %, so t_apd against the copy carries the whole of that gap, and at 0.023 ns it lies past the limit (`project:hand:...` rows of section 6, against `project:edge_capacitance`). The ratio form of the first builds lay 4 % to 6 % under the capacitor runs there, which hid the gap. The path sum through clkinvkapwr_1, _4 and _16 into 0.2 pF is given in the next table.

| input slew (ns) | input edge | hand sum (ps) | ngspice (ps) | error (%) | step sum error (%) |
|---|---|---|---|---|---|
| 0.01 | rise | 243.43 | 243.58 | -0.06 | -27.10 |
| 0.01 | fall | 230.56 | 229.87 | +0.30 | -27.08 |
| 0.651 | rise | 438.82 | 409.96 | +7.04 | -56.69 |
| 0.651 | fall | 483.79 | 466.38 | +3.73 | -64.06 |

Stage by stage, the hand sum errs against the node-to-node delays of the same runs, with falling outputs into a real input over-predicted and rising ones under-predicted, and the two largely cancel over the path. The side report gives every stage.

At tt_025C_1v50 and ss_125C_1v60 the reference figures lay between +0.20 % and +8.75 % and between -0.60 % and +10.73 % (t_apd at 0.023 ns at ss_125C_1v60, a listed miss), and the path sums between -1.52 % and +4.36 % and between -1.06 % and +3.87 % (τ_P of 15.11 ps and 21.31 ps). Their side reports give every row.

### 3.5 Sparse training at the new corners

`make study` characterises every cell with training capped at 12 to 36 runs in steps of 4 and judges each on the full holdout, at tt_025C_1v80 without a prior and at the two new corners with and without it. Its run at commit 92f4941, in the load form, gave the counts of cells written below (of 6).

| corner | arm | 12 | 16 | 20 | 24 | 28 | 32 | 36 |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | plain | 0 | 1 | 1 | 3 | 4 | 5 | 6 |
| tt_025C_1v50 | plain | 0 | 0 | 1 | 2 | 3 | 5 | 6 |
| tt_025C_1v50 | prior | 1 | 2 | 5 | 6 | 6 | 6 | 6 |
| ss_125C_1v60 | plain | 0 | 0 | 1 | 2 | 4 | 4 | 5 |
| ss_125C_1v60 | prior | 1 | 4 | 5 | 5 | 6 | 6 | 6 |

No count writes every cell at every corner without the prior, so the default without it stays at 36. With the prior every cell is written at both new corners from 28 runs, against 20 in the ratio form at commit cdd6da3. The default with the prior is 36, which the corner study of section 3.6 chose over its wider set of corners. The aim of 12 runs per arc is not met.

### 3.6 Corner study

`make corners` characterises every cell, as a user would at a new corner, at the corners of `scripts/corner_sets.toml`, in three arms (36 runs without the prior, and 20 or 36 with it), each in a build of its own that runs `make lib` and then `make proof`. It writes `reports/corners.md` with the cells written by each, every arc's worst holdout share with its point, the audit's false accepts (cells that `make lib` writes and the holdout leaves out), the fits that stopped or ended in reduced form, the runs per arc, the kit median at the two shipped corners from signoff's reference check on a configuration of the study's own, and every cell left out with its worst point.

The choosing set holds tt_025C_1v50, ss_125C_1v60, ss_n40C_1v50, ff_125C_1v95, sf_100C_1v65, fs_n40C_1v70, the shipped ss_100C_1v40 and ff_n40C_1v65, the four corners of the first judging set (tt_n40C_1v60, ff_025C_1v50, sf_n40C_1v95 and fs_125C_1v50) and the four of the second (ss_025C_1v55, ff_100C_1v70, sf_025C_1v80 and fs_085C_1v60), which were read before the load form and so moved. The judging set holds ss_085C_1v50, ff_050C_1v85, sf_050C_1v55 and fs_n20C_1v90, named at commit 92f4941 before any of them was run, and run once after the default was chosen. The report was written from builds that ran the source of commit 92f4941, whose fits are those of later commits in every default. Its figures marked before are those of the study at commit a8421e7 in the ratio form, over the same sixteen corners, twelve of them then in its choosing set and four in its judging set.

The table gives the cells written by `make lib` and `make proof` (of 96 over the choosing set and 24 over the judging set) and the false accepts, in the ratio form and in the load form.

| set | arm | ratio form: lib / proof, false accepts | load form: lib / proof, false accepts |
|---|---|---|---|
| choosing | plain-36 | 77 / 76, 1 | 87 / 85, 2 |
| choosing | prior-20 | 68 / 63, 5 | 61 / 48, 13 |
| choosing | prior-36 | 78 / 77, 1 | 92 / 90, 2 |
| judging | plain-36 | not run | 20 / 19, 1 |
| judging | prior-20 | not run | 12 / 10, 2 |
| judging | prior-36 | not run | 22 / 22, 0 |

No fit stopped at its evaluation count or ended in reduced form in any of the 60 builds, and no prior was dropped. In the load form the reference inverter and the other one-stage arcs were written at every corner with the prior at 36 runs, and every cell left out in that arm holds a two-stage arc whose A->X tables miss at the slowest slews and smallest loads (section 6). The prior at 20 runs fell from 63 to 48 of 96, because the load weight and the output stage's lag are free under it and 20 runs do not yet hold them. The default at a new corner is therefore the prior trained to 36 runs, which wrote the most cells over the choosing set, and over the judging set it wrote 22 of 24 (isobufsrc_2 left out at fs_n20C_1v90, 1.15 of the bound, and at sf_050C_1v55 by its audit alone).

## 4 Sign-off

The tool `signoff` is required. It reads every Liberty file that a build writes, compares the merged libraries with the kit's tables at the shipped corner, and simulates delay and slew again on and off the grid. The project writes no reader check of its own. The configuration `signoff/ivcornerfit.toml` takes the merged library of each corner through every check. signoff takes each cell once per corner, so the one-cell files of `build/lib/CORNER/cells/` cannot stand beside the merged library there. A variant of the same configuration names them instead (`-D part=-cells -D 'libraries=cells/*.lib'`, reported as ivcornerfit-cells) and is run with `--only liberty`, in which OpenSTA and Yosys read each file and its pins, areas, conditions and senses are compared. The variant's name stays under the file's, so one pending row `ivcornerfit:liberty:CELL/CORNER/present` stands for a cell left out of both. At any other corner, `make signoff-corner CORNER=C` writes two configurations that name the cells written there, one for the merged library and one for the one-cell files, and runs signoff's liberty check on each. The configuration includes the locked `signoff/ivcornerfit.limits.toml`, `make signoff` and `.ci/run` run both, and a failure of either fails CI. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list `signoff/pending`, which CI prints. No release is cut while that list holds a row.

The configuration names a library for each of the three corners and the planted faults in the table. signoff plants each in a copy of the project and its build, and the item named must fail there. The figures in brackets come from the faults' logs of the run of section 3.

| fault | how it is planted | item that must fail |
|---|---|---|
| no 1/θ in the regression | `tests/faults/no_theta_term.patch` on `stagefit.py`, then clkinvkapwr_16 is made again at tt_025C_1v80 from the cache | clkinvkapwr_16 present at tt_025C_1v80 (its cell_fall fit misses its own training point at 0.01 ns and 2.35 pF by 201 times the bound) |
| pfet X0 of clkinvkapwr_4 at twice its length | `tests/faults/clkinvkapwr_4_x0_long.py` writes the changed subcircuit, and clkinvkapwr_4 is characterised from it at tt_025C_1v80 with `NETLIST_<cell>` | clkinvkapwr_4 present at tt_025C_1v80 (its holdout against the kit's netlist misses cell_rise by +9.4 %, 1.89 of the bound, at 1.17 ns and 0.72 fF) |
| wrong timing sense on isobufsrc_2's SLEEP arc | `tests/faults/isobufsrc_2_sleep_sense.patch` on the Liberty writer, then `make relib` | liberty senses of isobufsrc_2 |

## 5 Checks of the project

The checks in the table are the project's own. Each has tests in `tests/`.

| check | command | limit |
|---|---|---|
| audit of every table | `make lib` | 5 % or 2 ps, whichever is larger |
| holdout of every table | `make proof` | 5 % or 2 ps, whichever is larger |
| move of every figure at each table's worst holdout point and at the point whose run took the largest step against the bound, when the time step is four times finer (section 2.4) | `make proof` | 0.1 of the bound |
| the fit's load-slope ratio of every arc and output edge to clkinvkapwr_1 (τ_P · g / (θ · C_G) of the reference over the cell's) against the ratio of the cell's DC current to clkinvkapwr_1's, with the related input at its final level, the side inputs in the arc's side state and the output held at its starting rail (`decks/drive.sp`), and θ at a step input and the width ratio printed beside it | `make check-theta` | 5 % |
| written rise and fall capacitance of each SLEEP pin against a run driving it through a resistor: their mean, and the sign of their difference | `make check-theta` | 5 % |
| slow-input limits of clkinvkapwr_1's four tables against its DC transfer curve, and the input levels of every arc's curve, each crossed exactly once (`decks/drive.sp`, section 2.5) | `make check-theta` | 0.025 of the slew |
| reference stage at h = 1 and path sum against ngspice (section 2.5) | `make check-hand` | 10 % |
| largest output transition of a direct run at max_capacitance and the largest slew against max_transition, for every written cell (section 2.4) | `make check-hand` | 5 % or 2 ps, whichever is larger |
| both new corners absent from the kit | `ivcornerfit corners --absent tt_025C_1v50 ss_125C_1v60` | no shipped name or process, voltage and temperature |
| corner sets of the corner study: every name parses, no corner named twice or in both sets under any spelling, the validation corner in neither, and shipped corners marked as the kit ships them | `make corners` | none allowed |
| direct runs per arc in the records against the entries of a run cache that started empty | `make check-runs` | equal |
| a transition fit, or a two-stage delay, that stopped at its evaluation count, ended in reduced form: converged, and its root mean square miss per training point against the stopped fit's (section 2.2) | `make lib` | 0.01 of the bound |
| every arc of clkinvkapwr_1 and inputiso1p_1 trained in each slow-input form from the recorded runs at sf_100C_1v65 and ff_125C_1v95, judged at every kit node and off-node point that training never read | `make test`, `make slow-input` | 5 % or 2 ps, whichever is larger |
| full-swing pin capacitance against a resistor-driven second simulation | `make test` | 1 % |
| cell_footprint of every family in `cells.toml` against the kit's tt_025C_1v80 library | `make test` | equal |
| every deck template and `cells.toml` that the code reads, in a wheel built from the repository | `make test` | none missing |
| move of every written table entry when every run moves by one print quantum, and of the committed library's entries against the unperturbed refit (section 2.6) | `make test` | 0.1 % or 0.05 ps, whichever is larger |
| every recorded case under `tests/cases`, its file and the object that test modules share, against the file as the session found it, at the end of each session on every pytest worker | `make test` | unchanged |
| numpy and scipy against the releases of `constraints.txt`, and numpy's dispatch against AVX-512 kernels before a fit record is written | `make test`, `make lib` | equal, none |
| no accuracy gate on the pending list | `ivcornerfit pending` | none allowed |

## 6 Known limits

The rows of `signoff/pending` give every cell, corner, fault and part that is not built yet, and every weakness of the built part. Those of the built part are listed below.

| row | limit |
|---|---|
| `project:sparse_training` | no stop rule ends training early, so the validation corner trains 36 runs per arc and a new corner 36 with the prior, against an aim of 12 |
| `project:step_guess` | the first time-step guess ignores the cell, so some points run up to three times longer than needed |
| `project:correction_kink` | clkinvkapwr_16's cell_fall correction is clipped near 1.5 ns and 8 fF, and its load axis reaches 25 points with interpolation at 0.132 of the bound against a 0.1 share |
| `project:edge_capacitance` | C_G and h of the stage model take the full-swing pin capacitance, so in the hand sum a falling output into a real input is over-predicted by up to 27 % per stage, and a rising one under-predicted by up to 9 % |
| `project:hand_check_swaps` | the hand checks pass p of clkinvkapwr_1 taken from the other edge (-9.5 % against 10 %), and a clkinvkapwr_4 fit with its edges swapped in the path sum (+5.8 %), whose stage errors cancel over the path |
| `project:audit_false_accepts` | the directed audit of `make lib` still writes a cell that `make proof` leaves out at 2 of 96 cell corners of the corner study's choosing set with the default prior (up to 1.03 of the bound), all outside CI |
| `project:stage_chain` | two-stage arcs are fitted as one stage with the output stage's lag, so their A->X tables miss at the slowest slews and smallest loads outside CI, up to 1.24 of the bound with the default prior over the corner study's choosing set (isobufsrc_2's cell_fall at fs_125C_1v50) |
| `project:prior_load_form` | the load weight and the output stage's lag are free under the prior, so at 20 runs the prior writes far fewer cells (48 of 96 over the choosing set) and two prior tests are listed misses (12 runs, and a carried correction ten times too large that is absorbed instead of dropped); the default trains the prior to 36 runs |
| `project:reduced_prior_correction` | a prior whose fit ended in reduced form still carries its correction surface, which was fitted against its own slew term, so two such priors along the valley that the faded term left flat give different fits at the new corner (a listed miss of `tests/test_fade.py`); no validation-corner fit is reduced today |
| `project:reproducible_load_form` | one print quantum in every run changes a refinement pick of clkbufkapwr_8 and of inputiso1p_1's SLEEP arc at tt_025C_1v80, and moves a table of each by more than a tenth of signoff's rebuilt bound, because the load weight of a transition and the output stage's lag are weakly held by the data (listed misses of `tests/test_reproduce.py`); which seeds change a pick depended on the processor before the kernels were pinned (section 2.6) |
| `project:slow_limit:CELL/CORNER/TABLE` | clkinvkapwr_1's fitted slow-input limits miss the transfer curve's on 5 rows over the three corners of CI, by -2.51 % to +8.16 % of the slew against 2.5 %, because the kit's slowest slew of 1.5 ns leaves the static regime unreached and the limit extrapolated |
| `project:hand:CELL/CORNER/FIGURE/SLEW` | t_apd of clkinvkapwr_1 at 0.023 ns lies +10.17 % (tt_025C_1v80) and +10.73 % (ss_125C_1v60) above the run driving a copy of itself, against 10 %, while the fitted model meets the capacitor runs within 1.2 % (`project:edge_capacitance`) |
| `project:theta:CELL/CORNER/PIN/EDGE` | the fit's load-slope ratio of each two-stage arc's falling edge misses the DC current ratio, because the one-stage fit carries a load slope averaged over every slew: 12 rows over the three corners of CI, from -5.0 % to -16.4 % against a 5 % limit (clkbufkapwr_8, isobufsrc_2's A arc, inputiso1p_1 from either input). θ at a step input meets the current ratio within 3.5 % on every row. At ss_125C_1v60 θ at a step input of inputiso1p_1's falling edge still lies 12.9 % above the width ratio of its output nfet, because the kit's nfet models are binned by width. `make check-theta` prints each row as a listed miss while the pending list names it. |

## 7 Tools

The flow needs ngspice (45 was used), OpenSTA (`sta`), Yosys, `signoff`, Python 3.11 and the sky130A kit under `$PDK_ROOT`. OpenSTA has no Debian package, so `.ci/run` stops with a message when `sta` is missing.
