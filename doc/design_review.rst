Design review
=============

Before any cell was designed, the plan in the Sakit architecture was given,
with the specification and the locked limits, to readers who had taken no
part in writing it. Their task was to break it. Each of them took one kind of
fault (normal operation, limits and mode changes, the budgets) and worked
concrete cases through the plan by hand at the worst corner, with real loads
and parasitics. Only faults that came with a failing case were reported. There
were nine, and the plan was changed for each of them. The fixes are in the
Sakit architecture, in its sections System layer, Transistor layer and
Verification. Equation numbers refer to Yamamoto, A Multi-bit Delta-Sigma
Modulator with a Passband Tunable from DC to Half the Sampling Frequency.

The system layer's tests, the independent numpy check, the load_minmax_swap
faults, the device tables with their second-simulation check and the sizing's
tests are built and run in ``make test``. Every other test or run in the last
column is held by the row of the pending list (``signoff/pending``) that is
named beside it, and CI prints those rows until they are built. The table as a whole, with the runs
that cover it, is held by ``sakit:review:design_review_table``.

.. list-table::
   :header-rows: 1
   :widths: 7 31 7 29 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The loop sees linear incomplete settling only as a common scaling of
       b1 and c1, which raises the in-band NTF by 1/(1 - e^(-t/τ)). A search
       that allows 1 dB of SQNR loss therefore accepts τ ≈ 5.4 ns
       (gm ≈ 0.8 mS), and the settle bench would then read about 37 ns
       against the 10 ns row.
     - High
     - gm and the slew current are also solved from the row's own step
       (c1 × 0.6 V to 0.1% in 10 ns at ss_hot, switch RC included) through
       eq. 3.19 (section 3.10). The stricter result is used, and Sakit prints
       which one governs.
     - The system layer solves eq. 3.19 for the row's step and names the
       stricter requirement (tests time-1, row-search-1 and system-5). In
       the system-layer run the row needs 6.60 mS and the loop 2.07 mS. A
       test that the sized gm settles the step and the settle bench at
       every corner are pending as ``sakit:sizing:int1`` and
       ``int1:spec:settling*``.
   * - R2
     - At 1.08 V, an output common mode fixed at 0.6 V with folding nodes
       near 0.25 V leaves each output 0.23 V of travel (0.37 V to 0.84 V).
       The differential swing is then 0.92 Vpp, and about 0.8 Vpp at 85 °C,
       against the 1.0 Vpp row.
     - High
     - The folding nodes move down to about 0.15 V and every output device
       is sized for its saturation voltage at 85 °C. VCM follows VDD/2 and
       the references follow VCM (R15 below moves VCM to the centre of the
       output stack). Sakit predicts the swing of each side at
       1.08 V. The swing bench reads the open-loop incremental gain, because
       the closed-loop gain hides a collapse until it reaches 1/β.
     - The swing prediction test of the sizing step, and the swing bench at
       ss_hot, ss_cold and sf_cold. Neither exists yet. They are pending as
       ``sakit:sizing:int1`` and ``int1:spec:swing*``.
   * - R3
     - A switched-capacitor CMFB has no gain, so the output common mode is
       off by the difference between VCMFB and the bias that refreshes its
       capacitors, and the OTA had no pin for a matching bias. With VCM as
       that bias, a drift of 1 mV/K puts the output near 0.67 V at sf_cold.
       With a quarter of the sink current under CMFB control and a 2 µm²
       replica, mismatch alone gives about 34 mV at 3σ against the ±20 mV
       row.
     - High
     - int1_ota brings out a replica bias on VBCM for the refresh
       capacitors. At least half of the sink current is under CMFB control
       and each replica device is at least 20 µm². Sakit predicts the 3σ
       error. A new locked row (cm_offset) bounds the error without mismatch
       at every corner.
     - Sizing tests size-rules-4 and size-rules-7 (a replica of 19.9 µm²
       and a CMFB half under half fail), sizing-5 on the reference sizing,
       and size-cm-1 (the 3σ prediction against a hand calculation). The cm
       bench without mismatch at every corner and over 40 mismatch samples
       at tt is pending as ``int1:spec:cm_offset*`` and
       ``int1:spec:cm_error*``.
   * - R4
     - Each folding sink carried 0.7 mA under a 0.8 mA tail. A 0.2 V kick at
       the phase-2 edge steers more than 95% of the tail into one folding
       node. That cascode turns off and the NMOS booster saturates, which
       adds 1 to 3 ns of recovery that eq. 3.19 does not model.
     - High
     - The tail is cut to 0.7 mA and each PMOS top source carries 0.4 mA,
       and the pair runs near gm/ID 17. A sink carries half the tail plus
       its branch, so 0.75 mA, and under full steering its cascode keeps
       only 0.05 mA. R13 below replaces these figures and the rule on the
       sink current. The switch drives move to their own supply DVDD. The
       supply row was to read VDD only, which R12 below reverses.
     - The sizing tests of R13, and the settle and supply benches, pending
       as ``int1:spec:settling*`` and ``int1:spec:supply_current*``.
   * - R5
     - The loads file was to carry the whole C_L, which already includes
       Ci (1 - β) and the CMFB and compensation capacitors inside int1. The
       settle bench would see 0.74 pF too much and read about 11 ns at
       ss_hot. The table was also computed before the OTA input and
       compensation capacitance were known. A min/max swap planted where the
       loads file is written would pass a numpy check of the table alone.
     - Medium
     - The loads file holds only the capacitors outside the cell, for each
       configuration. The table is recomputed from the sized devices and
       iterated until gm moves by less than 1%, for at most 10 rounds. The
       independent check reads both the table and the loads file, and the
       swap fault is planted once in each.
     - The independent numpy check reads both the table and the loads file,
       and signoff catches the two swap faults (load_minmax_swap_table and
       load_minmax_swap_loads). The table recomputed from the sized devices
       is pending as ``sakit:proof:independent_numpy``.
   * - R6
     - No corner put a slow PMOS at -40 °C, where the input pair and the
       PMOS pair of the NMOS booster need the most gate voltage. Their \|VGS\|
       rises by 60 to 125 mV across the temperature range, which is all of
       the 80 mV of headroom at 1.08 V.
     - Medium
     - A locked corner ss_cold (ss, 1.08 V, -40 °C) is added. The gm/ID
       tables cover every corner of the limits file, so ss_cold is swept as
       well.
     - Every corner-swept row at ss_cold, and the gm/ID tables there. None
       exists yet. They are pending as ``int1:spec:dc_gain*``,
       ``int1:spec:settling*``, ``int1:spec:swing*``,
       ``int1:spec:phase_margin*``, ``int1:spec:supply_current*``,
       ``int1:spec:cm_offset*`` and ``sakit:devices:gmid_tables``.
   * - R7
     - In hold at ff_cold with the capacitors at 0.9× (β 0.78, gm 7.4 mS,
       0.46 pF of load), the loop crosses over at 2.0 GHz, close to the
       folding-node pole near 2.4 GHz. The phase margin is about 50°
       against the 60° row.
     - Medium
     - A compensation capacitor on each output is sized from this case for
       at least 0.75 pF of total hold load. That capacitance is carried into
       the phase-2 C_L/β before gm is chosen.
     - The loop bench at ff_cold, and a sizing test of the hold load.
       Neither exists yet. They are pending as
       ``int1:spec:phase_margin*`` and ``sakit:sizing:int1``.
   * - R8
     - With Cs = 0.81 pF the switch noise 8kT/(OSR Cs) alone gives exactly
       80 dB. The OTA's own noise sampled in phase 2 (about 4.3 kT/pF against
       9.9 kT/pF for the switches) brings the total down to about 78 dB.
     - Medium
     - The OTA noise is added in the kT/C step (section 3.9). The target is
       78 dB at 27 °C for the switches and the OTA together.
     - Tests ktc-1 and ktc-2 hold the noise sum against a hand calculation,
       and a factor of 2 in any term fails them. The noise bench measures a
       stretch row, which gates nothing, so no pending row holds it.
   * - R9
     - The gain and loop benches closed only the common-mode loop. At 85 dB,
       26 µV of offset or 50 mΩ of extracted ground resistance drives an
       output into a rail, so the extracted gain would be that of a
       saturated stage. In hold the OTA inputs also float at DC.
     - Medium
     - Both benches close the differential loop at DC through a very large
       inductor from each output to its input, and hold the input common
       mode at VCMI the same way. The gain is read against the OTA's own
       differential input.
     - The gain and loop benches on the extracted netlist. Neither exists
       yet. They are pending as ``int1:spec:dc_gain*`` and
       ``int1:spec:phase_margin*``, and the extraction itself as
       ``int1:pex:int1_ota``.

Second review
-------------

A second reader took the same plan and the specification and brought three
more cases, worked by hand with nothing simulated. We redid the arithmetic of
each and traced it through the plan, and all three held. The plan now carries
the fixes below, and our notes Drawn cells of the first integrator state the
rules in their section Cells still to draw. No block that these cases touch exists yet (int1,
int1_ota and their step, loop and supply benches), so no simulation could show
them here, and each stays on the pending list under the row named beside it.

.. list-table::
   :header-rows: 1
   :widths: 7 31 7 29 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Nothing fixed which reference a DAC code of 1 selects. In phase 2 the
       bottom plate of Cs falls from the input to VCM while a DAC unit rises
       from VCM to its reference, so the two enter with opposite signs, and
       only VREFP on the P side makes the DAC subtract. Built the other way,
       the modulator has positive feedback. The settle bench (zero input,
       output against its own value at 40 ns), the cm and supply benches and
       LVS would all still pass, and so would an integrator with half of its
       DAC units stuck, whose smaller step settles sooner.
     - High
     - D[k] = 1 connects unit k to VREFP on the P side and to VREFN on the
       N side in phase 2, so code 15 at zero input moves the output by
       -c1 × 0.6 V. A step bench on int1 compares the sign and size of each
       step, for known inputs and codes, with the step formula of Drawn
       cells of the first integrator (section Cells still to draw).
     - The step bench, a row of our own sign-off configuration that comes
       with int1. It is held by ``int1:spec:settling*``, the row of the
       integrator's own benches.
   * - R11
     - The loop bench was to add the capacitors inside the integrator,
       compensation among them, around int1_ota, where the compensation
       capacitors are drawn. With one non-dominant pole, 50° uncompensated
       and 60° at 0.75 pF put the bare load at 0.52 pF. A 0.12 pF
       compensation capacitor then gives 0.64 pF and 55.9°, while the bench
       counts it twice, sees 0.76 pF and passes the 60° row.
     - High
     - The compensation capacitors belong to int1_ota. The loads file keeps
       a set of what lies outside int1_ota (Ci, the CMFB capacitors, the
       integrator wiring and the external loads) as cap_cmim devices that
       follow the capacitor corner, and the loop bench adds only that set.
     - Tests loads-3 and loads-4 and the independent numpy check show that
       the OTA's set in the loads file holds no compensation capacitor. The
       loop bench at ff_cold on the extracted OTA is held by
       ``int1:spec:phase_margin*``.
   * - R12
     - The supply bench averaged VDD alone, although int1 also draws DVDD
       for its switch drives. At 1.97 mA on VDD, 1 pF of drive capacitance
       switched from 1.2 V at 40 MHz adds 0.048 mA on DVDD, so the block
       draws 2.02 mA and the row passes.
     - Medium
     - supply.idd_ma is the sum of the VDD and DVDD currents, each printed
       beside it, and the drives are part of the current budget.
     - The supply bench on the extracted int1, held by
       ``int1:spec:supply_current*``.

Third review
------------

After R10 to R12 had changed the transistor layer and the benches, one more
reader who had no part in the plan went through it at limits, corners, mode
changes and start-up. Five faults came with a hand calculation, each held when
we traced it through the plan, and the plan was changed for all five. R13
replaces the current figures of R4, and R16 completes R12. As before, no block
or bench that these cases need exists yet.

.. list-table::
   :header-rows: 1
   :widths: 7 31 7 29 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The budget of R4 gave each folding sink the tail plus its branch,
       1.1 mA. By Kirchhoff's current law a sink carries I_tail/2 + I_branch,
       which is 0.35 + 0.40 = 0.75 mA. Under full steering the cascode then
       keeps 0.05 mA, and a check of the form "sink above tail" passes with
       50 µA to spare. Sinks and the VBCM replica sized for 1.1 mA would
       instead leave 0.20 mA to the CMFB half and put the output common mode
       70 to 100 mV low.
     - High
     - I_sink = I_tail/2 + I_branch in the budget, the replica and the check.
       Sakit rejects a sizing in which I_branch - I_tail/2 is less than 20%
       of I_branch. The budget becomes a tail of 0.64 mA and branches of
       0.42 mA, 1.86 mA in all with the drives and IBIAS, so a sink carries
       0.74 mA and the cascode keeps 0.10 mA (24%). The slew current of each
       side is I_tail/2.
     - Sizing tests size-steer-1 (a branch just under the 20% floor fails)
       and size-rules-6 (sinks that do not carry half the tail and the
       branch fail), and sizing-4 on the reference sizing. The settle and
       cm benches are pending as ``int1:spec:settling*``,
       ``int1:spec:cm_offset*`` and ``int1:spec:cm_error*``.
   * - R14
     - The summing nodes inside int1 have no DC path, so at the operating
       point the OTA runs open loop. At 85 dB an input error of 28 µV moves
       the output by 0.5 V, and mismatch gives far more. The first case of
       the step bench (zero input, code 0) would start clipped and read
       about 0.04 V against 0.405 V, and the settle bench would time an
       overload recovery (8.6 to 10.6 ns instead of 7.6 ns).
     - High
     - Every bench of int1 starts from zero charge, with uic and the
       supplies ramped from 0 V, and runs warm-up periods with codes 7 and 8
       alternating. A bench fails if the differential output before its
       first measured step is more than 50 mV from where it should start.
     - The step, settle and cm benches on int1. They are pending as
       ``int1:spec:settling*`` (the step and settle benches),
       ``int1:spec:cm_offset*`` and ``int1:spec:cm_error*``.
   * - R15
     - The swing was taken as the sum of the rooms above and below VCM. The
       two outputs move by equal and opposite amounts, so the narrower room
       sets it, 4 × 0.25 V = 1.00 Vpp at ss_hot rather than 1.02 Vpp. With
       the output common mode 20 mV off, which the cm rows allow, it is
       0.92 Vpp, while a swing bench with its servo exactly at VCM reads
       1.00 Vpp and passes.
     - High
     - The swing is predicted as four times the narrower room, counted from
       VCM - 20 mV downwards and from VCM + 20 mV upwards. The devices of the
       output stack are sized for a saturation voltage of at most 0.11 V at
       ss_hot with the folding nodes near 0.12 V, which gives about
       1.16 Vpp. The swing bench runs with its servo at VCM - 20 mV and at
       VCM + 20 mV and reports the smaller width.
     - Sizing predicts the rooms and the swing this way (sizing-8), and
       size-rules-2 fails a sink just above 0.11 V at ss_hot. The
       prediction reads 0.954 Vpp (R36). The swing bench at ss_hot,
       ss_cold and sf_cold is pending as ``int1:spec:swing*``.
   * - R16
     - Only the complement inverters ran on DVDD. The bench's own sources on
       P1, P1E, P2, P2E and D[14:0] charged the other switch gates directly,
       about half of 1.5 pF, so 0.036 mA and the 10 µA of IBIAS never reached
       supply.idd_ma. At 1.95 mA on VDD the bench reads 1.986 mA while the
       block draws 2.022 mA.
     - Medium
     - Every switch gate of either polarity is driven by a buffer on DVDD
       inside int1, so the bench sources drive only buffer inputs.
       supply.idd_ma is the sum of the VDD, DVDD and IBIAS currents, as the
       notes Drawn cells of the first integrator state.
     - The supply bench on the extracted int1, pending as
       ``int1:spec:supply_current*``.
   * - R17
     - In the non-overlap gaps the feedforward sampling switch is open and
       the phase-2 loads are not yet connected, so the output carries only
       what stays connected. With the compensation sized for 60° at the hold
       load, a gap load of 0.65 pF (a 0.1 pF feedforward capacitor at 0.9×)
       gives about 56°, while a loop bench at the hold load passes.
     - Medium
     - The gaps are a configuration of the C_L table that holds only the
       capacitors that stay connected. C_L,min comes from it, and the
       compensation is sized and the loop bench is run there.
     - Test table-1 shows that C_L,min comes from a gap row when the gap
       carries less than hold (gap1 at 0.9× in the system-layer run). Sizing
       sizes the compensation there at ff_cold (none is needed, 66.2° by
       its prediction). The loop bench at ff_cold in the gap configuration
       is pending as ``int1:spec:phase_margin*``.

R15 also changed where VCM sits. The kit's model keeps the saturation voltage
near 0.13 V in weak inversion at ss and 85 °C, so the plan counts an
effective saturation voltage instead (the drain voltage at which gm/gds falls
to half), and VCM is put at the centre of the output stack, which sizing
chooses, rather than at VDD/2 as R2 had it. The architecture records a quick
simulation of one output's stack at ss, 85 °C and 1.08 V with ideal
boosters, which read 1.18 to 1.26 Vpp by the swing row's own criterion with
the common mode 20 mV off, at widths of 400 µm (NMOS) and 600 µm (PMOS). We
have not rerun it. Swing is then traded against settling and phase margin
through the device widths.

Transistor-level trial
----------------------

A trial OTA and integrator of this plan were simulated in ngspice outside the
project, and readers with no part in the plan went through the changed plan
twice more (R18 to R31 of the architecture's own review). We enter here the
findings that touch the system layer, which is built now. The others belong to
the device tables, the sizing and the integrator, and are entered when those
are built.

.. list-table::
   :header-rows: 1
   :widths: 7 31 7 29 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - PSP reports only the intrinsic gate and drain charge at the operating
       point. A 10/0.13 µm PMOS reads 3.4 fF of ``cgg`` against 13.3 fF in
       an AC analysis, so an input capacitance taken from the operating
       point puts β, C_L/β and the gm that settling needs several times
       wrong. The trial's pair carried about 1.6 pF a side, which gives β
       near 0.27 in phase 2 and 0.43 in the gaps.
     - High
     - The configuration table takes the OTA's input capacitance from the
       trial's AC figure (1.6 pF a side) as a named estimate until the
       device tables, built from AC analysis, and the sizing replace it.
     - The device tables take every capacitance from an AC analysis, and
       sizing iterates the table with the sized pair's input capacitance
       (0.381 pF a side), which gives β 0.379 in phase 2 at 1.1×. The
       second-simulation check holds a table point's gate capacitance
       against a single AC analysis within 0.02% (``make test``).
   * - R21
     - The budget counted 0.2 pF of device capacitance on each output,
       against about 0.77 pF for 1,000 µm of cascode drain in AC analysis,
       so the phase-2 C_L/β and the gm that it sets came out low.
     - Medium
     - The table counts the output stack's own capacitance (1.0 pF a side,
       the middle of the trial's 0.8 to 1.2 pF) in every configuration
       before gm is derived.
     - Tests row-1 and row-2 (fixed capacitors counted at every corner),
       and the prediction against the settle bench, pending as
       ``sakit:proof:predictions`` and ``int1:spec:settling*``.
   * - R24
     - Switches sized at ss_hot fail at ss_cold, where a 2 µm CMOS gate to
       VCM has 71 kΩ instead of 10.7 kΩ, and the code-15 step settles in
       11.5 ns.
     - High
     - The settling row's requirement carries a budget for each switch on
       the DAC path (2 kΩ for each unit's reference switch and 150 Ω for
       the summing-node switch), which the switch sizing must meet at the
       corner where each switch is weakest.
     - The switch sizing test and the step and settle benches at ss_cold,
       pending as ``sakit:sizing:int1`` and ``int1:spec:settling*``.
   * - R30
     - The OTA bench with ideal loads ranked two OTAs the wrong way round
       (7.87 ns against 8.57 ns at ss_hot), while inside the integrator
       they settled in 10.85 ns and 6.69 ns.
     - High
     - The settling requirement includes the integrator's own loads (the
       whole table) and the switch pole, which adds τ ln(τ / (τ - τ_sw)) to
       the eq. 3.19 settling time.
     - Tests time-1, switch-1 and row-search-1, the independent numpy
       check, and the int1 settle bench, pending as
       ``int1:spec:settling*``.

System layer
------------

Building the system layer turned up two more faults of the plan, each shown
by the table that the layer now computes. Neither was simulated at transistor
level.

.. list-table::
   :header-rows: 1
   :widths: 7 31 7 29 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - The configuration table, as the architecture's, takes Cs and the DAC
       units off the summing node in hold and in the gaps. The drawn
       int1_caparray ties the top plates of Cs, the DAC units and Ci to one
       net, TOP, the OTA's input. With Cs fixed on the summing node, its
       bottom plate moving from the input to VCM puts Cs·VIN into Ci in
       phase 1 and takes it out again in phase 2, so the input is never
       integrated, and the DAC units returning to VCM in phase 1 undo their
       own phase-2 charge the same way. The gaps would also keep 1.7 pF on
       the summing node, where β falls from 0.435 to 0.277.
     - High
     - The array must bring out the top plates of Cs and the DAC units on a
       net of their own, switched to VCMI in phase 1 and to the summing node
       in phase 2, apart from Ci's top plate on the summing node. The table
       keeps the architecture's connections. The array is redrawn with int1.
     - The step bench and LVS of int1, pending as ``int1:spec:settling*``
       and ``sakit:layout:int1``.
   * - R33
     - The architecture puts the phase-2 C_L/β near 4.5 pF, which keeps the
       β of 0.35 to 0.45 from before R18. With the trial's input
       capacitance the table gives β 0.287 and C_L 2.60 pF in phase 2 at
       1.1×, so C_L/β is 9.06 pF, and the budget's 5.4 mS (gm/ID 17 on a
       0.64 mA tail) settles the row's step in 12.1 ns by eq. 3.19 with the
       switch pole (τ 1.68 ns, 245 V/µs and a 0.406 ns switch pole, worked
       with Sakit's settling-time procedure outside CI).
     - Medium
     - gm comes from the table: the settling row needs 6.60 mS at the
       largest C_L/β, a tail of 0.60 mA at gm/ID 22, inside the budget's
       0.64 mA.
     - The requirement in ``build/system/reference.tcl``, the independent
       numpy check, and the settle bench, pending as
       ``int1:spec:settling*``.

Device tables and sizing
------------------------

Building the device tables and the sizing turned up five more faults of the
plan, each shown by the tables or by a sizing run. None was simulated at
transistor level beyond the single-device runs named.

.. list-table::
   :header-rows: 1
   :widths: 7 31 7 29 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - The plan sweeps the tables at one width. The kit's model divides the
       gate fringe capacitance by the finger count (0.2 fF/µm a side for the
       NMOS at one finger), and computes the drain diffusion of one finger
       apart from that of several. A table of one 5 µm finger put the gate
       capacitance of a 20 µm NMOS in four fingers 24% high (1.54 against
       1.24 fF/µm, single AC runs), and 12.6% high for the PMOS, so the
       input capacitance, β and the gm that settling needs came out wrong.
     - Medium
     - The tables are swept at two fingers of 5 µm, whose drain diffusion
       per µm is that of any even finger count. Sizing and the
       second-simulation check move the fringe share to each device's own
       finger count.
     - The tablecheck stage of ``make test`` (gate capacitance within 0.02%
       for 20 µm in four fingers), tests tablecheck-6, sweep-4 and
       size-fringe-1.
   * - R35
     - The VBCM replica took the gate of its CMFB sink from its cascode's
       drain, which needs the sinks' gate voltage to cover the folding node
       and the cascode's saturation. At fs_hot a 0.35 µm sink at its sized
       density sits at 0.23 V of gate, the folding node at 0.18 V, so the
       replica cascode had 47 mV of drain voltage and was 85 mV short of
       its margin.
     - High
     - A source follower from the replica's top node drives the CMFB
       replica's gate, which is VBCM. Its output also drives the CMFB
       capacitors from a low impedance.
     - The 50 mV margin rule at every corner (sizing-3), and the cm bench,
       pending as ``int1:spec:cm_offset*``.
   * - R36
     - With every device 50 mV over its saturation voltage and vdsat_eff
       of the sinks near 0.11 V at 85 °C, the folding node sits at 0.166 V
       at ss_hot, and the NMOS cascode's gm/gds halves 0.14 V above it,
       because it keeps rising with drain voltage. The predicted floor is
       0.308 V and the ceiling 0.825 V at 1.08 V, so the swing is
       0.954 Vpp against the 1.0 Vpp row. Sink targets of 0.10 V and
       0.108 V, top-device gm/ID of 15 to 20, longer NMOS cascodes and a
       bias diode at the sinks' length moved the prediction between 0.87
       and 0.97 Vpp in sizing runs during development.
     - High
     - None yet. The prediction is printed with the sizing and the row
       stays pending until the swing bench reads the real stack.
     - The swing bench at ss_hot, ss_cold and sf_cold, pending as
       ``int1:spec:swing*``.
   * - R37
     - The effective saturation voltage of the PMOS is 0.17 to 0.21 V at
       L ≥ 0.25 µm, above the model's 0.13 to 0.14 V, because its gm/gds at
       0.3 V is high (92 at L = 0.5 µm and gm/ID 18 at ss_hot) and still
       rising, so half of it is reached early. A 50 mV margin over it puts
       the top-source node 0.22 to 0.26 V below VDD and the ceiling near
       0.75 V, about 0.8 Vpp of swing, while half of 92 is still far more
       gain than the NMOS side has.
     - Medium
     - The margin counts the lesser of the model's and the effective
       saturation voltage, and the model's alone above 0.25 V, where a
       device is not saturated at the effective voltage's own reference of
       0.3 V.
     - The margin rule (size-rules-3 and sizing-3) and the swing bench,
       pending as ``int1:spec:swing*``.
   * - R38
     - The sizing rounds swung between two sizings (gm of 4.3 and 4.9 mS,
       compensation of 0.26 and 0.64 pF) for all ten rounds, because the
       sinks' length flipped between 0.35 and 0.5 µm at the bound on their
       width, and failed to converge.
     - Medium
     - The lengths that the first round picks are kept by the later rounds,
       and a rerun starts again from the system layer's own estimates.
     - Tests sizing-6 (the reference converges in six rounds) and sizing-9
       (a sizing that cannot converge in its rounds fails and leaves
       earlier results).

Any later change to the architecture goes through the same review, and its
findings are added to this table.
