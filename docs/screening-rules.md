# Screening rules

Three rules of "DOMINO Noise Model: A New Crosstalk Noise Model for Dynamic Logic Circuits"
(Choi and Roy; Section III.A, eq. (1)-(5)), and the project's own noise tables as a fourth,
applied to the same evaluation shapes as the [glitch truth](glitch-truth.md) and scored.
Code: `wunoise/kit/topology.py` (what the netlist says), `wunoise/noise/devices.py` (device
sweeps), `wunoise/noise/rules.py` (rules and scores). Outputs: `rules.csv`, `missed.csv`,
`devices.csv`, `rule_errors.csv`, `figures/rule_errors_<cell>.png`, the Table-1-shaped summary in
`report.md`. Figures: [the typ study](../reports/study_typ.md), [corners](../reports/corners.md).

## Scores

x = shapes a rule flags, y = true violations, %con = 100(x-y)/y (Section IV.B of the paper; empty
where y = 0: every flag is then a false alarm); every true violation a rule does not flag is
listed in `missed.csv`. Per cell, histograms of each rule's predicted critical height minus the
bisected one at every width of every curve; never a single number alone.

## What the netlist says

No per-cell table: `kit/topology.py` reads the channel graph of the subckt. A *logic node* drives
a gate or is an output. Two logic nodes that gate each other's pull paths are a cross-coupled
pair; the weaker of the two drives (series W/L summed over its paths, so clocked series devices
count) is the *keeper*, the node it drives the *storage node*, the other drive the stage reading
it. In the held state (every net's voltage just before the glitch) a latch holds when a keeper
path conducts; the *attack path* is the shortest chain of gate and pass connections from the pin
to a holding storage node (`D>Db>qint`, `CLK>clkneg>net5`).

## The stage the glitch drives

Eq. (1) models the current of a device whose gate sees `v_in`. Only devices gated by the pin see
the pin's triangle; behind a clock inverter the transmission gate sees a reshaped waveform the
rule does not know. So every rule acts on the first stage: the input devices are those gated by
the pin that the glitch turns on (NMOS for a rising glitch on a low pin, PMOS for a falling one on
a high pin); the *rule node* is the first logic node their channel reaches; C_d is its
capacitance, NM_inv the margin of the stage reading it, and a failure is that node crossing it.
Where that node is a storage node (D of dfrbp_2 with the master holding, GATE of lgcp_1 with CLK
high) this is the paper's mapping exactly; where it is a static stage (CLK, GATE of the latches, D
of dlhq_1) it is a necessary step toward a flip, so the rule is pessimistic by the stages it
ignores, and D of an opaque latch gets only false alarms. A node the glitch cannot push (already
at the rail the input device pulls to) is not attacked.

## Device sweeps

All at the study's corner, VDD and temperature, cached:
- `vth`: |Vgs| where |Id| = 100 nA W/L at |Vds| = VDD, the input device alone with its netlist
  geometry; `gm`: PSP's operating-point gm at |Vgs| = |Vds| = VDD. Why: at Vds = VDD gm rises all
  the way to the rail on this process, so a max-gm extrapolation puts its tangent at the rail
  (0.74 V for a 0.74 um NMOS) and ignores most of a glitch's charge; with this threshold and the
  largest gm, gm (v - vth) stays above the measured current (`iv_bound_ratio` <= 1), so eq. (1)
  overestimates the discharge, as a screening rule should.
- `c_d`: AC admittance of the rule node in the whole flattened cell at the held state
  (`.nodeset` to the held levels), C = Im(Y)/w at 10 MHz, far below every node's G/C corner.
- `nm_inv`: from the unity-gain points of the VTC of each stage reading the node, the held level
  minus V_IH (held high) or V_IL minus it (held low); of several readers the smallest.
- `v_il_v`, `v_ih_v`: the same points for the pin's own receiving stage: the DC rule.
- `i_k_max`: the keeper paths that conduct in the held state, feedback cut, node at NM_inv (PMOS
  keeper: Vds = NM_inv - VDD, the paper's bias) or VDD - NM_inv (NMOS keeper). A node without a
  feedback keeper has I_k_max = 0, and there the keeper-aware rule is the dynamic rule.

## The rules

h is the glitch's distance from its held level, so falling glitches are the mirror. With
T = w (1 - vth/h) and the integral of (v - vth) over T equal to 0.5 w (h - vth)^2 / h for h > vth:

| rule | flags a shape when |
|---|---|
| `dc_nm` | h > V_IL (rising) or h > VDD - V_IH (falling) |
| `dynamic_nm` (eq. (2)) | integral > NM_inv C_d / g_m |
| `keeper_nm` (eq. (5)) | integral > (NM_inv C_d + \|0.5 T I_k_max\|) / g_m |
| `table_nm` (ours) | h > the noise table at w, read as every reader reads it (`noise/table.py`) |

Their critical heights per width are the closed-form roots written in `noise/rules.py`. No
constant is fitted to the truth. A pin whose glitch attacks several nodes is flagged when any is.

`table_nm` scores the written Liberty as a rule: near-zero %con is expected; its flags on states
without any flip come from the table being the lowest over the held states sharing it, and a
miss means the table stands above the truth there (`missed.csv` gives `critical_v`, the height
the rule wanted). The width axis's midpoint rule bounds that overshoot at 1 mV
([glitch truth](glitch-truth.md#each-tables-width-axis)).

## Known limits

- The rules see only the first stage; behind it they are pessimistic by the stages they ignore,
  and the gain of a clock inverter is not modelled.
- vth and gm are taken at |Vds| = VDD (the rule's bias), not at the device's bias in the cell.
- The paper's rules miss no true violation at any corner studied; how conservative each is per
  cell is in [the typ study](../reports/study_typ.md) and [corners](../reports/corners.md).
