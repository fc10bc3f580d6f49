# Sizing of int1_ota

`sakit size` turns the first integrator's requirements into the devices of its OTA. It reads the system result (`build/system/reference.tcl`), the device tables and the mismatch file (`build/gmid`, described in the Devices notes), the corners of `signoff/int1.limits.toml` and the OTA's budgets and choices in `specs/reference_ota.tcl`. It writes `build/size/int1.tcl`, which `sakit layout` and `sakit netlist` read, a report `build/size/int1.txt`, the loads file, and the system result again with the table recomputed from the sized devices. Every figure on this page comes from `make all` at f7aa040, six rounds of iteration, 16 s of Tcl (`make bench`).

## The circuit

The OTA is a fully differential folded cascode with a PMOS input pair and gain boosters on both cascodes, as in thesis section 4.3.

| group | devices | what they do |
|---|---|---|
| input | tail, pair | PMOS tail from VDD and the PMOS pair, whose drains are the folding nodes X |
| sinks | sink_bias, sink_cmfb | NMOS sinks under each X, the first on VBN and the second on VCMFB, with half the sink current each |
| output stack | ncas, pcas, psrc | NMOS cascode from X to the output, PMOS cascode from the top-source node Y to the output, PMOS top source from VDD |
| NMOS booster | nb_pair, nb_tail, nb_sink, nb_cas, nb_load | a folded cascode with a PMOS input pair that compares X with XR and drives the gate of ncas |
| PMOS booster | pb_pair, pb_tail, pb_src, pb_cas, pb_load | a folded cascode with an NMOS input pair that compares Y with YR and drives the gate of pcas |
| bias | bias_in, bias_pt, bias_ps, bias_cn, bias_cp, feed_* | the IBIAS diode (VBN), the diodes of the tail (VBPT) and of the top sources (VBPS), the cascode bias diodes (VCN, VCP) and the mirrors that feed them |
| VBCM replica | rep_src, rep_tail, rep_ncas, rep_bias, rep_cmfb, rep_follow, rep_fsink | one folding node copied at a fifth of its current; its own folding node is XR, and a source follower from its top node sets the gate of rep_cmfb, which is VBCM |
| YR replica | rep_psrc, rep_pcas, rep_pdiode | one top-source node copied at a fifth; its Y node is YR |
| compensation | comp_f on each output | cap_cmim, sized for 60° in the lightest configuration |

Each booster needs an input near its rail (X near 0.15 V, Y near VDD - 0.2 V) and an output a threshold away from it, so both are folded cascodes rather than simple pairs with mirror loads. The boosters hold X at XR and Y at YR, so the replicas set the drain voltages of the sinks and top sources at every corner. Each booster has its own tail and folding currents (40 µA and 12 µA).

The replica's sinks must see the folding node's drain voltage, so its cascode sits on them as in the main branch. A diode connection from the cascode's drain to the gate of rep_cmfb would need that gate to cover X and the cascode's saturation, which the sinks' gate voltage does not at fs_hot (0.20 to 0.27 V for sinks of 0.25 to 0.5 µm), so a source follower does it. Its output is also a low-impedance VBCM for the CMFB's capacitors.

## How each device is picked

Sizing picks a length and a current density for every device from the tables, at the corner that is worst for that device's job. All lengths come from the lists in `specs/reference_ota.tcl`.

| job | devices | rule |
|---|---|---|
| gm per current and input capacitance | pair | the shortest length, and the highest density at which gm/ID reaches 20 at every corner; the tail current follows from the gm needed |
| saturation below the outputs | sink_bias, sink_cmfb, ncas | vdsat_eff at most 0.108 V at ss_hot (the rule is 0.11 V); sinks take the longest length that stays within 1500 µm, the cascode the shortest whose gm/gds holds 12 at every corner |
| top sources and cascodes | psrc, pcas | gm/ID 20 at every corner; the same length choices as below the outputs |
| tail room | tail | saturation voltage within what the slowest pair leaves at the lowest supply, less 50 mV |
| booster pairs and loads | nb_pair, pb_pair, nb_load, pb_load | gm/ID 16 at every corner |
| mirrors | everything on VBN, VBPT or VBPS | the diode's length and finger width, whole fingers at its density |
| bias diodes of X and Y | bias_cn, bias_cp | the density at which the sinks and the top sources keep exactly 50 mV over their saturation voltage at their worst corner |

A mirror and its diode share finger width and length, and differ only in finger count. Each mirror group takes a finger width of at most 5 µm that gives its diode whole fingers at the density the group's job picked. The copied devices (tail, psrc and both sinks) take finger counts that the replica divider divides, so the replicas are exact fractions.

The tables were swept at two fingers of 5 µm. Every gate and drain capacitance is moved to the device's own finger count, because the kit's model divides the gate fringe capacitance by the finger count (Devices, section Capacitances come from an AC analysis).

## Rules

Sizing fails, naming the device and the figure, when any of these is broken:

- each folding sink carries I_tail/2 + I_branch (within 2% after whole fingers), and I_branch - I_tail/2 is at least 20% of I_branch;
- at least half of the sink current is under VCMFB, and the VBCM replica copies that half;
- every device of the VBCM replica that sets a current (rep_cmfb, rep_bias, rep_tail, rep_src) has at least 20 µm² of gate area;
- every NMOS device below the outputs has vdsat_eff of at most 0.11 V at ss_hot;
- every device keeps at least 50 mV between its drain-source voltage and its saturation voltage at its worst corner, taking the lesser of the model's vdss and vdsat_eff, or vdss alone above 0.25 V;
- VDD, DVDD and IBIAS together stay within 2.0 mA at 1.2 V, with the switch drives on DVDD estimated at 0.07 mA.

The saturation voltage of the margins is the lesser of the two because a PMOS keeps so much gain at 0.3 V that its gm/gds halves at 0.17 to 0.21 V, while the model puts it in saturation near 0.13 V (Devices, section Effective saturation voltage). Above 0.25 V the device is not saturated at 0.3 V, so its effective value means nothing.

## Iteration with the configuration table

The OTA's input capacitance and its output capacitance change β and C_L, and with them the gm that settling needs. Each round sizes every device for the current gm, puts the heaviest input capacitance of the pair and the heaviest drain capacitance of the cascodes over all corners into the circuit, sizes the compensation capacitor in the lightest configuration at ff_cold, recomputes the table and the settling row's gm (eq. 3.19 with the switch pole) and starts the next round with it. The loop's own τ from the SQNR search is kept. The rounds stop when gm moves by less than 1%, and the step fails after ten. The lengths that the first round picks are kept by the later ones, because a length that flips between two rounds made the rounds swing between two sizings.

A rerun on a sized system result starts again from the system layer's own estimates, which the result keeps, so it gives the same sizes.

| round | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| gm needed (mS) | 5.147 | 4.515 | 4.214 | 4.131 | 4.047 | 4.017 |

The sized table has C_L,min 1.219 pF in gap 1 at 0.9× (β 0.710) and the largest C_L/β 5.521 pF in phase 2 at 1.1× (β 0.379, C_L 2.092 pF). The OTA's input node carries 0.381 pF and its cascodes' drains 0.626 pF, against the estimates of 1.6 pF and 1.0 pF that the system layer started from. No compensation capacitor is needed.

## Devices

| device | type | L (µm) | fingers × width (µm) | current (µA) | gm/ID at tt | set by | least margin |
|---|---|---|---|---|---|---|---|
| pair | pmos | 0.13 | 72 × 5.00 | 242.8 | 22.46 | gm/ID 20.00 at fs_hot | 389 mV at fs_hot |
| ncas | nmos | 0.18 | 24 × 5.00 | 320.5 | 18.92 | vdsat_eff 0.108 V at ss_hot, gm/gds at ss_hot | 293 mV at ss_hot |
| bias_in | nmos | 0.35 | 3 × 3.93 | 10.0 | 23.05 | density of the sinks | 117 mV at fs_hot |
| sink_bias | nmos | 0.35 | 85 × 3.93 | 283.3 | 22.90 | mirror of its diode | 52 mV at sf_cold |
| sink_cmfb | nmos | 0.35 | 85 × 3.93 | 283.3 | 22.90 | mirror of its diode | 52 mV at sf_cold |
| pcas | pmos | 0.25 | 195 × 5.00 | 320.5 | 23.10 | gm/ID 20.00 at fs_hot, gm/gds at ss_cold | 186 mV at ss_hot |
| bias_pt | pmos | 1.0 | 2 × 3.91 | 10.0 | 10.20 | density of the tail | 315 mV at fs_hot |
| tail | pmos | 1.0 | 100 × 3.91 | 500.0 | 10.20 | mirror of its diode | 105 mV at ss_cold |
| bias_ps | pmos | 0.35 | 9 × 4.71 | 10.0 | 23.56 | density of the top sources | 214 mV at fs_hot |
| psrc | pmos | 0.35 | 290 × 4.71 | 322.2 | 22.91 | mirror of its diode | 50 mV at sf_cold |
| feed_pt | nmos | 0.35 | 3 × 3.93 | 10.0 | 23.56 | mirror of its diode | 427 mV at ss_cold |
| feed_ps | nmos | 0.35 | 3 × 3.93 | 10.0 | 23.56 | mirror of its diode | 550 mV at ss_cold |
| rep_ncas | nmos | 0.18 | 5 × 5.00 | 66.8 | 18.87 | replica of NMOS cascode | 125 mV at fs_hot |
| rep_src | pmos | 0.35 | 58 × 4.71 | 64.4 | 23.99 | mirror of its diode | 224 mV at ss_cold |
| rep_tail | pmos | 1.0 | 10 × 3.91 | 50.0 | 10.24 | mirror of its diode | 707 mV at ss_hot |
| rep_bias | nmos | 0.35 | 17 × 3.93 | 56.7 | 22.90 | mirror of its diode | 52 mV at sf_cold |
| rep_cmfb | nmos | 0.35 | 17 × 3.93 | 56.7 | 22.90 | mirror of its diode | 52 mV at sf_cold |
| rep_follow | nmos | 0.35 | 4 × 5.00 | 10.0 | 25.90 | gm/ID 22.00 at fs_hot | 609 mV at ss_cold |
| rep_fsink | nmos | 0.35 | 3 × 3.93 | 10.0 | 23.06 | mirror of its diode | 121 mV at fs_hot |
| rep_pcas | pmos | 0.25 | 20 × 5.00 | 32.9 | 23.54 | replica of PMOS cascode | 453 mV at ss_hot |
| rep_psrc | pmos | 0.35 | 29 × 4.71 | 32.2 | 22.91 | mirror of its diode | 50 mV at sf_cold |
| rep_pdiode | nmos | 0.35 | 10 × 3.93 | 33.3 | 23.05 | density of the NMOS group | 117 mV at fs_hot |
| bias_cn | nmos | 0.18 | 1 × 0.41 | 10.0 | 9.31 | sinks' margin at every corner | 316 mV at fs_hot |
| feed_cn | pmos | 0.35 | 9 × 4.71 | 10.0 | 23.99 | mirror of its diode | 355 mV at ss_cold |
| bias_cp | pmos | 0.25 | 1 × 2.07 | 10.0 | 9.94 | top sources' margin at every corner | 338 mV at fs_hot |
| feed_cp | nmos | 0.35 | 3 × 3.93 | 10.0 | 23.56 | mirror of its diode | 388 mV at ss_cold |
| nb_pair | pmos | 0.25 | 5 × 5.00 | 20.0 | 18.66 | gm/ID 16.00 at ss_hot, gm/gds at ss_cold | 256 mV at fs_hot |
| nb_tail | pmos | 1.0 | 8 × 3.91 | 40.0 | 10.24 | mirror of its diode | 274 mV at ss_hot |
| nb_sink | nmos | 0.35 | 10 × 3.93 | 33.3 | 22.90 | mirror of its diode | 52 mV at sf_cold |
| nb_cas | nmos | 0.18 | 1 × 5.00 | 12.0 | 19.39 | density of NMOS cascode | 207 mV at fs_hot |
| nb_load | pmos | 0.5 | 5 × 5.00 | 12.0 | 18.64 | gm/ID 16.00 at ss_hot | 351 mV at ss_cold |
| pb_pair | nmos | 0.25 | 2 × 5.00 | 20.0 | 19.75 | gm/ID 16.00 at fs_hot, gm/gds at ss_hot | 159 mV at fs_hot |
| pb_tail | nmos | 0.35 | 12 × 3.93 | 40.0 | 23.56 | mirror of its diode | 419 mV at ss_cold |
| pb_src | pmos | 0.35 | 29 × 4.71 | 32.2 | 22.91 | mirror of its diode | 50 mV at sf_cold |
| pb_cas | pmos | 0.25 | 7 × 5.00 | 12.0 | 22.86 | density of PMOS cascode | 220 mV at fs_hot |
| pb_load | nmos | 0.5 | 2 × 5.00 | 12.0 | 20.35 | gm/ID 16.00 at ss_hot | 380 mV at ss_cold |

The budget is met with room: the main branches take 1.144 mA, the four boosters 0.258 mA, the bias feeds 0.04 mA and the replicas 0.157 mA.

## Predictions

The next issue holds these against ngspice.

| prediction | value | how |
|---|---|---|
| DC gain with both boosters | 69.5 dB at ss_hot, the lowest corner (73.3 dB at tt) | gm of the pair times the boosted output resistance of both halves, each device's gm/gds at its own drain voltage |
| gm of the pair | 4.93 mS | at ss_hot; the design asks for 1.2 times the settling row's gm |
| τ at ss_hot | 1.12 ns | largest C_L/β at the corner's capacitors over gm |
| settling of the row's step | 8.55 ns at ss_hot, the slowest corner | eq. 3.19 with slewing at I_tail/C_L and the switch pole, plus each booster's doublet as a share 1/(β gm R_unboosted) of the step decaying with C_gate/gm of the booster |
| supply at 1.2 V | 1.678 mA | VDD 1.598 mA, DVDD 0.070 mA, IBIAS 0.010 mA |
| VCM | 0.567 V at 1.08 V, 26.5 mV above VDD/2 | the centre of the output stack at 1.08 V and 85 °C, written as its offset from VDD/2 |
| room below and above | 0.239 V each (floor 0.308 V, ceiling 0.825 V) | from VCM - 20 mV down and VCM + 20 mV up to where the gain falls 6 dB below its peak |
| swing | 0.954 Vpp | four times the narrower room |
| output common-mode error, 3σ | 4.25 mV | mismatch of every current source that feeds the sinks, and of the replica's own, through the sinks' gm, with the kit's width and length draws, which it makes once an instance |
| common-mode error without mismatch | -3.6 to -5.2 mV | VCMFB that the sinks need less VBCM, with every mirror at its own drain voltage |
| input-referred noise at 1 MHz | 11.0 nV/√Hz | the pair, sinks and top sources from the tables' noise column, and each booster's input noise through its node |
| phase margin at the lightest load | 66.2° | gap 1 at ff_cold with capacitors at 0.9, against the folding-node pole gm_ncas/C_X |

By corner:

| corner | gain (dB) | gm (mS) | settling (ns) | CM error without mismatch (mV) | X (V) | Y (V) |
|---|---|---|---|---|---|---|
| tt | 73.3 | 5.45 | 7.50 | -4.9 | 0.152 | 1.030 |
| ss_hot | 69.5 | 4.93 | 8.55 | -4.5 | 0.166 | 0.890 |
| ss_cold | 76.8 | 6.97 | 6.22 | -4.1 | 0.133 | 0.936 |
| ff_cold | 77.9 | 6.31 | 6.36 | -5.2 | 0.137 | 1.174 |
| sf_cold | 76.1 | 6.46 | 6.59 | -3.6 | 0.134 | 0.935 |
| fs_hot | 70.9 | 4.82 | 8.30 | -4.5 | 0.172 | 1.129 |

The swing is predicted 5% short of the specification's 1.0 Vpp. At ss_hot the folding node sits at 0.166 V, which the 50 mV margin over the sinks' saturation voltage of about 0.11 V sets, and the NMOS cascode loses half its gain 0.14 V above it, because its gm/gds keeps rising with its drain voltage, so the floor is 0.308 V. The top side reaches 0.825 V. Wider sinks do not help, because vdsat_eff at 85 °C does not fall below about 0.1 V, and longer cascodes raised X at ss_hot by more than they lowered the cascode's knee. This stays an open question for the swing bench, and it is listed in the design review (R36). The noise is more than twice the stretch row's 5 nV/√Hz, mostly from the top sources and sinks, which run at gm/ID near 23 in this sizing.

The models behind the predictions are simple on purpose: one non-dominant pole at X for the phase margin, a doublet per booster for settling, and drain voltages taken from the replica nodes. Where the next issue finds them off by more than its bands, they will be changed, not the bands.
