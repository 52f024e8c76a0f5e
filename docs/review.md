# Review table

The project's record of the design review of its plan (findings R1-R15, in the design review
of the plan) and of the second review of the plan (cases 1-4). Each row names the run or test
that shows it and its status. "Open" rows are listed in signoff/pending where they concern a
row, a cell or a fault of the specification.

## Design review of the plan

| id | finding | run or test that shows it | status |
|---|---|---|---|
| R1 | leakage into inn sets the output DC level | `make inn` (tools/inn_study.py, five corners); out_dc printed by every bench | done: no input-pair size meets the budget (design notes, "The node inn"); the servo cancels the current at DC |
| R2 | a plain pseudo-resistor spreads ~1e4 over the corners | `make inn` row ipr_lv_0 (1.3e4 between ss_cold and ff_hot); closedloop f_hp in `signoff run`: 4.02 Hz tt, 2.37 Hz ss_hot, 18.9 Hz ff_hot (schematic) | done at tt (current-set pseudo-resistor); ff_hot and the cold corners open |
| R3 | the gain reference must include the pseudo-resistor's bridge capacitance | closedloop prints cfb_ff from fbnet's in-out transcapacitance at the operating bias: 20.044 fF at tt (schematic) | done |
| R4 | the booster-loop bench must test the listed core | boostloop injects between gn_b/gn and gp_b/gp of cfamp_open (core as listed) | done on the schematic; extracted core open (layout not drawn) |
| R5 | the step bench's operating point made the steps one-sided | step: PWL starts at its midpoint, prints both plateaus (0.3612 / 0.5606 V at tt, out_dc 0.4610 V) | done |
| R6 | leakage at the slow corners pushes out below the swing | out_dc in every bench's log; wells on vcm and out in fbnet | done at tt; corners open |
| R7 | extracted capacitance across Cfb | fbnet's extracted cfb_ff | open: fbnet not drawn (pending: layout-fbnet) |
| R8 | the f_hp measure fails at ss_cold | closedloop sweeps from 1e-4 Hz; no other line uses f_hp | done in the bench; ss_cold figure in the corner run |
| R9 | a failed operating point silently becomes a transient one | benches/figures.py refuses a log with the fallback; tests/test_figures.py (planted non-converging deck) | done |
| R10 | mismatch references come from other draws | cin is 100 separate units (tools/gen_cin.py); gain_err_mc states its pessimism | done in the netlist; the mismatch rows run in `signoff run` |
| R11 | a plain pseudo-resistor cannot meet f_hp | fbnet's replica-set pseudo-resistor; closedloop f_hp | done at tt; corners open |
| R12 | gain-error budget omitted the coupling across Cfb | closedloop against fbnet's whole in-out transcapacitance; a0 at five corners | done on the schematic; extracted coupling open |
| R13 | headroom was checked cold only | `make op CORNER=...` (tools/opreport.py: saturation margins, nodes xn, xp, out): every signal-path device >= 37 mV at tt (schematic) | done at tt; the corners' report waits for their operating point |
| R14 | the boosters cannot reach 10-30 MHz | boostloop prints each booster loop's crossover: 3.90 MHz (n), 4.14 MHz (p) at tt (schematic) | done at tt |
| R15 | the first step of the work carries most of the effort | the work is split: whole circuit at tt first, corners, layout and model later | done |

## Second review of the plan

| case | finding | run or test that shows it | status |
|---|---|---|---|
| 1 | a fixed-gate pseudo-resistor rectifies the output swing and shifts out_dc | fbnet's gates follow vcm and out through replicas (odd-symmetric); the sine bench runs the 200 mV swing for 200 ms and prints the DC shift: 8.7 mV at tt (a start-up excursion that relaxes; 0.37 mV at ff_hot), row dc_shift (<= 15 mV, the project's own) | fixed; kept as row dc_shift |
| 2 | bias had no vcm port for the pseudo-resistor's replica | the replicas sit in fbnet with their sources on vcm and out; closedloop with vcm at 0.42 and 0.46 V: f_hp 4.07 and 3.98 Hz against 4.02 Hz at 0.44 V (tt, schematic), row f_hp_vcm; the vcm pin carries a net 2.1 pA out of the IP at tt (supply bench, ivcm_pa, schematic: the OTA's inp gate, the servo pair's gate, less the replica's 1.8 pA) | fixed; kept as row f_hp_vcm |
| 3 | after power-up or overload, out can stay at a rail for seconds | not built: no reset input, no power-up or overload bench; the rule is written in docs/design-notes.md (Not built yet) | not built yet (pending: reset-mode, powerup-bench) |
| 4 | wells of the pseudo-resistor on inn leak to the substrate, unmodelled | fbnet's wells are on vcm and out only; tests/test_netlist.py fails if a PMOS well lands on inn or on fbnet's middle node. The current into inn (pA of gate tunnelling) is cancelled by the servo, not held to 7 fA | fixed |
