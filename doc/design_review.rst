Design review
=============

This table keeps every finding against the library's architecture, from the review of the plan onwards. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet names the row of ``signoff/pending`` that stands for it until then.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 6 26 24 24

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 1
     - Mirror reference device over the VCE limit
     - high
     - With a beta helper the reference VCE is VBE(ref) + VBE(helper), 1.52 V at tt and 1.67 V at -40 °C.
     - cml_bias has the diode XQD between IREF and the reference collector, and the helper collector goes to VCC through XRH1 and XRH2.
     - Spec row ``bias_vce`` (bench ``vce_bias``) on the extracted cml_bias at tt and ss, each at -40, 27 and 125 °C and 2.375 and 2.625 V.
   * - 2
     - Mirror ratio is not the resistor ratio
     - medium
     - A 6 to 1 resistor ratio with equal single-emitter devices gives 0.44 mA, not 0.6 mA.
     - Equal current density. The reference XQR is Nx = 1 at 100 uA with a 1492 ohm emitter resistor, and every tail has one emitter for every 0.1 mA with its resistor scaled to match (the latch's Nx = 6 at 0.6 mA with 249 ohm, row B23).
     - Spec row ``bias_tail`` at tt and ss over -40 to 125 °C and both supply ends. ``tests/test_mirror.py`` compares the extracted run with the hand solution of the mirror equation.
   * - 3
     - Liberty measured differently from the arc re-simulation
     - high
     - Crossing-point delays and slews on the stated swing miss 5 % or 2 ps against single-ended re-simulation.
     - Single-ended arcs on each pin's own settled levels, ``levels`` on every output.
     - signoff ``arcs`` on every logic cell at tt and ss (306 items, among them cml_ef_x1 and cml_latch_x1 at ss at the heaviest grid load), on the Liberty files of ``python3 -m cmlcells characterize``.
   * - 4
     - CI time budget does not close
     - high
     - 131 minutes on a 2-core machine.
     - Budget in CPU-minutes, closed on 2 cores with 10 minutes to spare.
     - ``doc/budget.md``, measured on 8 cores and under ``taskset -c 0,1``.
   * - 5
     - Upset search cannot decide at its upper end
     - high
     - 5 pC stops ngspice, and nodes that never upset are undecided.
     - Bracket 0.1 fC to 1 pC with the ends tried first.
     - ``signoff/pending`` row ``plan:study:seu``.
   * - 6
     - Charge check fails inside the judging window
     - medium
     - The pulse integral to 200 ps is 97.96 % of Q.
     - Runs last until strike + 10 tau_f and until the pulse is below 1 % of the tail.
     - ``signoff/pending`` row ``plan:study:seu``.
   * - 7
     - Bisection stop rule too coarse
     - medium
     - 2 % of the bracket is 100 fC.
     - Bisect in log(Q) to 2 % of the bound, at most 12 steps.
     - ``signoff/pending`` row ``plan:study:seu``.
   * - 8
     - Rail current and IR drop
     - high
     - Six x1 cells on a 1.80 um rail fed from one end drop 25 mV on VEE.
     - TopMetal1 straps at most 30 um apart, vias and contacts counted by current, ``cmlcells rails``. The 0.9 mA segment limit sets a closer pitch than 30 um (row B20).
     - Via stacks are sized by ``CmlTemplate.via_stack`` from their current. ``python3 -m cmlcells rails`` on the routed block in ``make test`` and ``tests/test_rails.py`` (a segment just over and just under each limit, and the drop against I·R/8 and I·R/2). The far-cell tail current of the demonstrator stays with ``plan:cell:mux4``.
   * - 9
     - Level check looked one way only
     - medium
     - A collector output on a select pair passes an L1-to-L0-only check.
     - A driver's level must equal the level of every input it drives.
     - ``python3 -m cmlcells levels`` on the block netlist and every bench deck in ``make test``. ``tests/test_levels.py`` with the planted netlists ``tests/cases/levels_l0_on_l1.v`` and ``levels_l1_on_l0.v`` and their SPICE forms, which must fail.
   * - 10
     - Cherry Hooper second stage near the limit
     - medium
     - With RL1 = RF the off device sees 1.50 V at wcs and -40 °C.
     - RL1 at most 0.6 RF.
     - ``signoff/pending`` row ``plan:cell:cml_chbuf_x1``.
   * - 11
     - Follower current source saturates when cold
     - medium
     - A diode above the source gives VCE 0.15 V at 2.375 V and -40 °C.
     - An rppd resistor dropping about 0.45 V instead of the diode.
     - Spec row ``ef_vce_min`` at tt and ss, and in the corner sweep, where the least follower-source VCE is 0.517 V at wcs models, -40 °C and 2.375 V (``doc/headroom.md``).
   * - 12
     - Swing window does not close
     - medium
     - At bcs and -40 °C a 300 mV design swings 241 mV.
     - Nominal swing 320 mV. Each load is 320 mV over the cell's tail current, an rppd 1 um wide (1.78 um long at 0.6 mA, row B23).
     - Swing rows of every cell in the corner sweep (``make sweep``). The least swing is 274.4 mV, on cml_latch_x1 at wcs HBT, bcs resistors, -40 °C and 2.375 V (``doc/headroom.md``).

Second review of the plan
-------------------------

These cases came from a second reading of the plan and the specification. Each was tried with the shortest run that shows it, or worked out where the part does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 16 6 26 24 24

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - S1
     - No cold or high-supply corner in sign-off
     - high
     - The DC limits hold at every corner, but sign-off ran 27 °C at 2.5 V and 125 °C at 2.375 V only. A follower source that reaches 1.44 V at 2.625 V and 125 °C would pass.
     - The VCE bench solves every cell at -40, 27 and 125 °C and at 2.375 and 2.625 V within each corner. Every DC spec row (tail, swing, follower current, mirror) carries ``at`` over the same temperatures and supplies. The bcs models are run only by the corner sweep.
     - Spec rows ``buf_vce``, ``bias_vce`` and ``bias_tail`` in every CI run. The six corners of ``signoff/sweep.toml`` (``make sweep``) for the bcs models, outside CI.
   * - S2
     - Diode above the Cherry Hooper second-stage tail collapses it when cold
     - high
     - ``tests/cases/chbuf_diode_tail.sp`` on the extracted cml_buf_x1 at hbt_wcs, res_wcs, -40 °C and 2.375 V gave a tail of 0.405 mA with the base high at VCC - 0.45 V, against 0.593 mA with the base at VCC. The tail node sat at 0.126 V.
     - The second stage gets a series resistor sized for 2.375 V at -40 °C and for VCE at 2.625 V and 125 °C, not a diode.
     - ``signoff/pending`` row ``plan:cell:cml_chbuf_x1``.
   * - S3
     - Divider upset test misses lost clock cycles
     - high
     - A strike that loses two input cycles resumes in the expected phase and is judged good, so the result alternates with charge and 1 pC can read as '> 1 pC'.
     - Count output edges from before the strike to the end of the run against an unstruck run, and step the charge upwards to bracket the first upset before bisecting.
     - ``signoff/pending`` row ``plan:study:seu``.
   * - S4
     - Follower limits measured into an input it may not drive
     - medium
     - An L1 output into a cml_buf_x1 input breaks the level rule and leaves the load pair without current.
     - L1 outputs are loaded by the CK input of a biased cml_latch_x1 and 10 fF. The ``ef_delay`` row says so.
     - Benches ``ef_delay`` and ``ef_toggle``. The Cherry Hooper buffer's benches stay with ``plan:cell:cml_chbuf_x1``.
   * - S5
     - 4:1 multiplexer clock phase and bit order undefined
     - medium
     - A CKQ made by the library divider and follower comes up to 45 ps late, and the first rank pairing sends D0, D2, D1, D3.
     - Define the serial bit order and the allowed CKQ delay, place the retiming latches for that window and bench both ends.
     - ``signoff/pending`` row ``plan:cell:mux4``.

Review of drive strength, bias kick and Release 2
-------------------------------------------------

These findings came from one reading of the plan's changes for drive strength, the bias track's kick, the Release 2 cells, the 4:1 demonstrator, the Liberty conventions and the budget, with short ngspice runs on the kit models and the extracted Release 1 cells. The numbers are those of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 16 6 26 24 24

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 13
     - The 4:1 demonstrator had no CKQ window at any delay
     - high
     - At 40 Gb/s both first-stage selectors switched on the same CKQ edge, so their outputs changed at the same instant, which cannot lie in the other's slot.
     - The divider brings out its master (QM, QM_N) as well as its slave, and the two first-stage selectors run on clocks half a CKH period apart.
     - ``signoff/pending`` rows ``plan:cell:cml_div2_x1`` and ``plan:cell:mux4``, until the demonstrator's PRBS7 bench runs at both ends of the window and at the cells' own delay.
   * - 14
     - The divider's start state shifts CKQ by one CKH period
     - medium
     - A static divider powers up in either state, so a data source without a reference takes its words at one of two phases.
     - A cml_buf_x1 brings CKQ out, and the bench aligns its data to it and runs from both start states.
     - ``signoff/pending`` row ``plan:cell:mux4``.
   * - 15
     - The Cherry Hooper first stage saturates with an L0 input
     - high
     - With RL1 = 0.6 RF the on device's VCE was 0.10 V to 0.13 V with VBC +0.73 V to +0.79 V, and the second-stage off device reached 1.404 V at wcs and -40 °C.
     - The cell takes its input at L1, and VCC - X_high lies between VBE(driver) + VBE1 - 1.40 V and 1.40 V - VBE2 at wcs and -40 °C, which replaces RL1 at most 0.6 RF (row 10).
     - ``signoff/pending`` row ``plan:cell:cml_chbuf_x1``. ``tests/cases/chbuf_diode_tail.sp`` keeps the diode case of row S2.
   * - 16
     - The reference load put an L1 output on an upper-level pair
     - high
     - A follower driving one cml_buf_x1 input gave the load pair VCE 1.54 V and 1.63 V at tt, with its tail saturated.
     - Each level has its own reference load. An L0 output drives one cml_buf_x1 input and 10 fF, an L1 output the CK input of one biased cml_latch_x1 and 10 fF.
     - The follower's benches ``ef_dc``, ``ef_delay`` and ``ef_toggle`` load a latch clock input. ``python3 -m cmlcells levels`` on every bench deck in ``make test``, and ``tests/test_toggle.py`` runs it on the generated toggle deck of every cell, with a follower planted on a buffer input that must fail.
   * - 17
     - CI ran past 60 minutes on 2 cores
     - medium
     - A latch transient with its mirror costs 0.8 s of one core, 0.34 s of it start-up, and the upset study came to 54 CPU-minutes.
     - Every search runs inside one ngspice process with ``alterparam`` and ``reset``, and the log(Q) bisection takes 9 steps.
     - ``doc/budget.md``, each step timed under ``taskset -c 0,1``. The toggle search still starts ngspice once for each of its 12 steps, about 4 s of start-up a search. The upset study, where the count matters, stays with ``plan:study:seu``.
   * - 18
     - The datasheet step ran before the sign-off that it reads
     - medium
     - On a clean checkout the spec table did not exist when the datasheets were written.
     - The pages are written after the sign-off run, from its report. They read only the Liberty, LEF and GDS files that the run lists, and refuse a run whose listed inputs have changed, whose decks give other models, temperature, supply or VBE than the configuration, whose spec items carry other limits than the specification, or whose report is older than a configuration file or the cell table.
     - ``cmlcells/runs.py`` (input check of every page generator), ``tests/test_datasheet.py`` (planted reports without verdict, checks, figures, inputs or a row, a changed digest, an unread Liberty file, a newer configuration, other corner settings, another limit) and a clean-clone CI run.

Changes during the build
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 6 26 24 24

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - B1
     - A ptap strip centred on the cell edge breaks abutment
     - high
     - With the strip across the full width and centred on the VEE edge, the contact bars of flipped and abutted neighbours overlapped (CntB.a1, CntB.b, CntB.b2), and a strip inside the edge left a pSD notch of 0.18 um against the flipped row (pSD.b).
     - The ptap1 strip lies 0.12 um above the cell's bottom edge and 0.30 um in from each side, and a pSD box carries its implant down to the edge, where the flipped row's pSD meets it.
     - signoff ``abutment`` and ``drc`` on every cell.
   * - B2
     - Mirror helper over the VCE limit when hot
     - high
     - With a 4.4 kohm helper load the VCE bench found XQH at 1.42 V at 125 °C and 2.625 V on the schematic at tt.
     - The helper load is two 6 um rppd in series (about 6.5 kohm), so that it drops about 0.56 V at the helper's 86 uA.
     - Spec row ``bias_vce``.
   * - B3
     - Parallel layout builds raced in the kit's PCell library
     - medium
     - Two KLayout runs at once both preprocess the kit's PCell code into the same file of the system's temporary folder, and one of them failed with a missing file during a fault build.
     - The Makefile gives every KLayout run its own TMPDIR.
     - signoff ``faults``, whose entries build in parallel.
   * - B4
     - Cell height to be confirmed before it is frozen
     - medium
     - The plan set 37.80 um from a count of the x1 latch stack only.
     - The device stacks of the x1 latch and of a hardened latch with ptap and ntap guard rings were placed by ``layout/stack_probe.rb``. The hardened stack leaves 0.35 um under the VCC rail, so 37.80 um (90 tracks) is kept and frozen. A later change of height needs a row here.
     - ``make probe``, kit DRC clean on both stacks, recorded in ``doc/template.md``.
   * - B5
     - A latch in hold can be solved at its balanced point
     - high
     - On the schematic latch at 125 °C the DC solution of every hold state came out with Q equal to Q_N, whatever .nodeset asked, so the VCE bench would have judged a state that no latch reaches.
     - Each hold state is solved by a 1 ns transient that starts from the stored value (.ic on Q and Q_N), read at its end and compared with 0.8 ns. A node that still moves by more than 1 mV fails the run, and a state whose Q and Q_N differ by less than half the swing, with the wrong sign, is counted as wrong. Every hold state is solved with each stored value, so D is once equal to it and once opposite.
     - ``tests/test_vce.py`` (schematic latch in both stored values, a latch that cannot hold, the settling and stored-value bounds); spec row ``latch_states``.
   * - B6
     - L1 levels need the VBE of the corner
     - medium
     - The L1 pins of the follower, latch and selector sit one VBE below the L0 levels, and VBE of a single-emitter npn13G2 at 0.3 mA is 0.824 V with typ models at 27 °C but 0.746 V with wcs models at 125 °C.
     - Each CI corner carries a parameter ``vbe`` (0.82 V at tt, 0.75 V at ss), read from a DC sweep of one npn13G2 at VCE = 1.2 V, and the ``levels`` of every L1 pin are written from it.
     - signoff ``logic`` on cml_ef_x1, cml_latch_x1 and cml_mux2_x1 at both corners.
   * - B7
     - The selector swap fault stops the logic check's simulator
     - medium
     - With the select pair swapped for the D0 pair, a select device is driven from L0 into deep saturation, and ngspice stopped the logic check's transient at its first time point at tt and ss. signoff counts a crash as no catch.
     - The fault stays as ``mux_select_swap_logic`` with a ``tool:`` row in ``signoff/pending``. The VCE bench now also compares the output pair of every solved state with the cell table's function and prints ``wrong_states``, which a spec row of each logic cell bounds at 0, and the same patch is entered as ``mux_select_swap_states``.
     - signoff ``faults`` (``mux_select_swap_states`` caught); spec rows ``buf_states``, ``ef_states``, ``latch_states``, ``mux_states``; ``tests/test_vce.py`` (function bounds, a swapped selector netlist).
   * - B8
     - ngspice notes broke a printed value
     - medium
     - A note on standard error (dynamic gmin stepping) landed inside a ``print`` line on standard output when both shared one pipe, and the bench failed on an unreadable value.
     - ngspice's standard output and standard error are captured apart (``run.log`` and ``run.err``), both are scanned for failures, and values are read from standard output only.
     - ``tests/test_vce.py::test_swapped_selector_is_counted``, the run where it was seen.
   * - B9
     - Follower source saturation needs its own row
     - medium
     - Design review row 11 asks for a minimum-VCE row on cml_ef_x1, and the specification had none.
     - Spec row ``ef_vce_min``: the least VCE of any npn13G2 in cml_ef_x1 over the sweep at least 0.40 V. The row covers the follower sources, as row 11 asks. The least VCE of every other cell is listed in ``doc/headroom.md``, and in the latch and selector it belongs to devices that carry no current in that state.
     - Spec row ``ef_vce_min`` at tt and ss.
   * - B10
     - signoff's lef check counts no npn13G2 base as a gate
     - low
     - On cml_latch_x1 Magic writes ANTENNAGATEAREA 5.5718 um2 on Q and Q_N, the base of the hold device on each, and signoff compares it with the W*L of the schematic devices on the pin, which is only the rppd load body (1.78 um2).
     - A ``tool:`` row in ``signoff/pending``. ``cmlcells.lef.antenna_mismatches`` checks every pin's ANTENNAGATEAREA against the npn13G2 bases on its net in the schematic, and stands in.
     - ``tests/test_lef_antenna.py`` on every committed abstract.
   * - B11
     - Power of a current-mode cell in Liberty
     - medium
     - A current-mode cell draws the same supply current whichever way it switches. signoff's energy item, tried on a first cml_buf_x1 file, found -62.8 fJ beyond leakage and the load's CV2 at 10 ps and 5 fF, a figure set by how the static draw is subtracted over the window rather than by switching.
     - The Liberty files give each cell's static power as ``cell_leakage_power``, the cell's own draw from VCC and its inputs, and no ``internal_power``. The mirror's draw is in cml_bias, so a block's power is the sum of its instances. signoff's leakage item compares all the fixture's sources, mirror included, within a factor of 1.35, and the ratio is 1.33 at tt and 1.30 at ss.
     - signoff ``arcs`` leakage items at tt and ss. ``doc/kit_comparison.md`` states the power that each side counts.
   * - B12
     - Hold found on the final value alone is too small
     - medium
     - With a trial judged only by the stored value at the end, the hold tables of cml_latch_x1 read about -11 ps. signoff's trial 2 ps later still failed, because Q moved by 140 % of its swing and came back.
     - A hold trial also fails when either output strays by more than half the swing from where it started. Setup and hold trials load the outputs with the lightest load of the grid (5 fF), where a disturbance moves them furthest.
     - signoff ``arcs`` setup and hold items at tt and ss. ``tests/test_characterize.py`` (a glitch of 0.159 V stands and 0.161 V disturbs on a 0.32 V swing).
   * - B13
     - Pin charge picked up other pins' edges
     - low
     - The D charge of cml_latch_x1 was integrated from one D edge to the next. In the CK to Q runs the clock edges in between switch the D pair's base current, and D read 9.98 fF at ss, where signoff's charge over swing gave 5.6 fF to 8.1 fF.
     - The charge window of every edge closes before the next edge of any pin. D now reads 7.16 fF at ss.
     - signoff ``arcs`` capacitance items. ``tests/test_characterize.py`` (7 fF read back from a known current).
   * - B14
     - Toggle rate needs a drive that reaches its levels
     - medium
     - A 20 ps slew (20 % to 80 %) is a 33 ps ramp, longer than half a period above 15 GHz, so straight edges stop short of the levels exactly where the rate is judged.
     - The toggle bench drives sinusoids between the pins' levels. The buffer, follower and selector miss their rows (see ``signoff/pending``). The buffer misses 20 GHz by 1 %. In a probe run the mirror's VB, which has no decoupling, moved by about 43 mV at twice the toggle rate and reached the tail, and with VB held at its DC value the swing at 20 GHz was 260 mV. The follower's falling edge is slewed by its 0.3 mA source. Into about 17 fF that takes about 18 ps for 320 mV, longer than the 12.5 ps half period at 40 GHz, so 40 GHz needs more follower current. Each needs a design change in a later issue.
     - Spec rows ``buf_toggle``, ``ef_toggle``, ``latch_toggle`` and ``mux_toggle``. ``tests/test_toggle.py`` (an RC cell whose limit is known, the ends of the bracket, the ten-frequency sweep on cml_buf_x1).
   * - B15
     - Supply currents read from an operating point can be wrong
     - medium
     - At ss, 27 °C and 2.375 V, the operating point of one selector state gave a VEE current of -0.509 mA, while its node voltages and the tail device's emitter current (0.6005 mA) were right. With the rppd loads replaced by plain resistors the error went away.
     - The DC benches read every state at the end of a 300 ps transient that starts from its operating point. ``bias_tail`` still reads its current from an operating point. It agrees with the tail current of ``buf_dc`` to 0.01 % at tt and ss, which is the check that stands.
     - Spec rows ``buf_tail``, ``latch_tail``, ``mux_tail`` and ``bias_tail``.
   * - B16
     - Verilog delays are read from the typical Liberty file
     - low
     - A model whose path delays are typed into its source drifts from the tables, and signoff requires each specify delay to lie within its tables.
     - ``python3 -m cmlcells verilog`` writes ``verilog/`` from the functional models in ``cells/NAME/NAME.v`` and ``lib/cml_tt.lib``. Path delays are the entry at 20 ps and 17 fF (one cml_buf_x1 input and 10 fF), and the latch's ``$setuphold`` takes the largest entry of each table, since its hold is negative.
     - signoff ``liberty`` (specify items) and ``rebuilt``. ``tests/test_verilog.py`` checks which table entry each delay is.
   * - B17
     - Fillers carry the bias track as a pin
     - low
     - The plan gives the fillers no ports. A filler whose bias track is an obstruction touches the VB pins of both neighbours, so the router sees a shape of no net on the bias net, and the block's database holds pieces of VB that belong to no net.
     - cml_fill_1, _2, _4 and _8 have the ports VB, VCC and VEE and no device. VB is the Metal3 track, written as a pin, and ``block/route.tcl`` joins every filler's VB to the bias net after filler placement.
     - signoff ``lvs`` (0 devices and 3 ports), ``lef``, ``drc`` and ``abutment`` on every filler, and ``routed`` on the block, whose LVS sees the tracks of cells and fillers as one net.
   * - B18
     - The rows' bias tracks are joined by a fixed stripe, not by the router
     - medium
     - Left to OpenROAD's detailed router, the bias net's 45 abutting pins stopped the run with DRT-0206 (``checkConnectivity``, ``vb 12 pin not visited``).
     - The bias net is made special before routing. A 0.5 um Metal4 stripe between the first VCC and VEE straps crosses every row, with two Via3 on each row's track, and the router leaves the net alone.
     - ``make block`` (the router ends with 0 violations) and signoff ``routed``, whose LVS compares every VB pin.
   * - B19
     - Cells could not be flipped into the rows that share a rail
     - medium
     - With ``SYMMETRY Y`` on every macro, as on the site, the placer put no logic cell into the flipped middle row of the block, so one row in three held fillers only.
     - The rule table's ``macro_symmetry`` is ``X Y`` and the LEF writer uses it. The site keeps ``SYMMETRY Y``. Six of the block's 13 cells now sit in its flipped row.
     - signoff ``abutment``, which pairs every cell above and below, ``lef`` and ``routed``.
   * - B20
     - The 0.9 mA segment limit needs closer straps than 30 um
     - high
     - Two abutting rows of cml_buf_x1 draw 0.0658 mA per um from their shared rail, so a 30 um segment carries about 2 mA, and more than 13.7 um between straps breaks the 0.9 mA limit. A trial placement with straps 28.8 um apart reached 0.943 mA on one segment.
     - Straps of each net every 12 um on TopMetal1, 2 um wide and 4 um apart. ``cmlcells rails`` spreads each cell's ``supply_ma`` from the cell table evenly over its width, draws it from both rails, and solves each segment's drop between its feed points. It does not read where a cell ties to its rails, so a cell cut by a strap is split by length.
     - ``python3 -m cmlcells rails`` on the block in ``make test`` (worst segment 0.629 mA and 0.071 mV) and ``tests/test_rails.py``.
   * - B21
     - The sweep cannot include the specification's limits file
     - low
     - Including ``signoff/cml.limits.toml`` in ``signoff/sweep.toml`` brings in the CI corners and every delay and toggle row, and signoff refuses a second row of the same name.
     - ``signoff/sweep.toml`` repeats the VCE, swing and current rows with the specification's numbers, and adds rows for each output and for the least and largest current.
     - ``tests/test_sweep.py`` compares every sweep row with the specification's row of the same name or stem, and fails on a changed bound.
   * - B22
     - The selector's DC bench does not converge at one combination outside the sweep
     - low
     - ``mux_dc`` at bcs HBT, bcs resistors, 125 °C and 2.625 V stops in its third input state with "Transient op failed, timestep too small", after the HBT model's temperature limiting received NaN. A run of all 36 combinations of models, temperature and supply found no other, and the VCE bench solves the same cell at that temperature and supply within the bcs models.
     - Mended by row B24.
     - See row B24.
   * - B23
     - Three Release 1 cells missed their toggle rows
     - high
     - At 0.6 mA tails and 0.3 mA followers the buffer toggled at 19.80 and 18.04 GHz (tt and ss) against 20 GHz, the follower at 25.38 and 20.85 GHz against 40 GHz and the selector at 13.85 and 12.75 GHz against 20 GHz, each into the reference load of its level.
     - Each cell's current is the smallest whole number of 0.1 mA units that meets its rows at both corners. Probes on the Release 1 extracted netlists with the devices and resistors scaled gave, at tt and ss: buffer 0.7 mA 22.76 and 20.63 GHz, 0.8 mA 25.64 and 23.12 GHz; follower 0.6 mA 47.71 and 38.19 GHz, 0.7 mA 54.30 and 43.46 GHz; selector 0.9 mA 20.42 and 18.41 GHz, 1.0 mA 22.41 and 20.11 GHz with a 0.7 mA buffer as its load, 1.1 mA 25.12 and 22.30 GHz. The buffer is drawn at 0.7 mA (Nx = 7 tail, 1.49 um loads), the follower at 0.7 mA a side (Nx = 7 sources, Nx = 2 followers, 38 sites wide) and the selector at 1.0 mA (Nx = 10 tail, 0.96 um loads). Every tail runs at the mirror's density with an emitter resistor 1.0 um wide for every 0.6 mA. The latch meets its rows at 0.6 mA and stays.
     - Spec rows ``buf_toggle``, ``ef_toggle``, ``mux_toggle`` and ``latch_toggle`` at tt and ss on the extracted cells, with the tail and follower rows at plus or minus 10 % of the cell table. The selector meets 20 GHz at ss by about 1 %, one bisection step. ``python3 -m cmlcells currents`` in ``make test``.
   * - B24
     - Operating points of the 1.0 mA selector fail at 125 °C and 2.625 V
     - medium
     - ``mux_dc`` and the VCE bench stopped in one input state at 125 °C and 2.625 V with "Transient op failed, timestep too small", after the npn13G2 model's temperature limiting received NaN in ngspice's first plain Newton solve (row B22 found the same at bcs). The swapped-select fault then gave no value, so it caught nothing.
     - The sign-off and sweep configurations set ``noopiter``, so that every operating point starts with gmin stepping. It converged on every state, on the selector at every corner and on the swapped-select fault. A smaller gmin (1e-14 S) mended the selector but not the fault.
     - Spec rows ``mux_swing``, ``mux_tail`` and ``mux_vce`` at tt and ss, ``make sweep``, and the fault ``mux_select_swap_states``. ``tests/test_vce.py::test_swapped_selector_is_counted`` with the same option in its header.
   * - B25
     - Larger currents overload the shared rail at a 12 um strap pitch
     - high
     - With the re-sized cells the routed block's shared VCC rail carried 0.921 mA on two 12 um segments, over the 0.9 mA limit.
     - Straps of each net every 10 um on TopMetal1, 2 um wide and 3 um apart. The limits stay.
     - ``python3 -m cmlcells rails`` on the block in ``make test``: worst segment 0.768 mA and 0.072 mV. signoff ``routed``.
   * - B26
     - Swing benches judged the smaller output only
     - medium
     - ``buf_dc`` and ``mux_dc`` printed min(Y, Y_N), so a selector whose Y_N load was 25 % longer in schematic and layout passed its swing row with Y_N at 373 to 424 mV. The same benches chose the tail current further from a nominal written into the bench.
     - Every DC bench prints each output's swing, and each state's tail or follower current, under the row's figure. signoff judges every printed value against both limits, and no bench holds a nominal current.
     - Spec rows ``buf_swing``, ``ef_swing``, ``latch_swing``, ``mux_swing`` and the tail and follower rows. ``tests/test_benches.py`` counts the values behind each DC row.
   * - B27
     - A cell table current could change unseen
     - medium
     - ``follower_ma`` changed from 0.3 to 0.45 and no check noticed.
     - ``python3 -m cmlcells currents`` checks that each tail and follower current is the centre of its spec row with a half-width of 10 %, that the schematic's tail and source devices have one emitter for every 0.1 mA, that ``supply_ma`` is the tail plus both followers, and that the mirror's ``reference_ma`` equals every IREF source.
     - ``make currents`` in ``make test``. ``tests/test_currents.py`` (a centre one unit off each way, a half-width of 11 %, an entry with no row, a disagreeing Nx, missing and garbled inputs).
   * - B28
     - The ring's settling was printed and never judged
     - low
     - ``buf_ring`` printed its early period to show that the ring had settled. With its trigger moved to another node the early period went from 81.55 ps to 89.71 ps unseen.
     - The early and settled periods must agree within 1 %. Over tt and ss, -40 °C to 125 °C and both supply ends they agree within 0.04 %.
     - ``tests/test_benches.py`` runs the ring and ``cmlcells.figures.ring_settled``, with cases just past 1 % each way and a missing period.
   * - B29
     - The mirror's stated row measures a buffer tail
     - low
     - ``bias_tail`` feeds a cml_buf_x1, whose tail is now 0.7 mA, while the plan's row speaks of one 0.6 mA tail.
     - The row takes plus or minus 10 % of the buffer's tail from the cell table (0.63 mA to 0.77 mA), and the mirror equation in ``tests/test_mirror.py`` reads the buffer's Nx and emitter resistor from the schematic and gives 0.700 mA.
     - Spec row ``bias_tail``, the fault ``buf_tail_detached_current`` and ``tests/test_mirror.py``.
   * - B30
     - A switching tail kicked the shared bias track
     - high
     - The ``bias_kick`` bench (eight cml_buf_x1 toggling in phase at 10 GHz and a quiet victim on one track fed by cml_bias) gave the victim a tail ripple of 27.10 % at tt and 20.72 % at ss on the Release 1 cells without a filter (``signoff sim`` of the bench on the cells of ``6c1b35e``, with the base ripple read at VB: 28.62 % and 21.90 % by the second method).
     - Every tail takes its base through an rppd from the track and an LV nmos capacitor to VEE, sized from its current (``bias_filter`` in ``rules/template.yml``, 0.18 ns), two alike on a single tail and one beside each follower source, and cml_bias holds VB with about 1.3 pF of nmos capacitors. On ``51e0200`` the victim's ripple is 0.0066 % at tt and 0.0052 % at ss. The toggle rates rose with the filter alone (sign-off run of the first filtered cells, before the outputs were redrawn): buffer 22.88 to 24.35 GHz at tt and 20.74 to 21.39 GHz at ss, selector 20.21 to 20.85 GHz at ss. The base resistor costs every tail the same drop, 0.48 % of the victim's tail at tt in the two ``bias_kick`` runs, and the least selector tail of the sweep went from 0.954 mA to 0.950 mA.
     - Spec rows ``bias_kick`` and ``bias_gate`` at tt and ss, the second method inside ``python3 -m cmlcells kick`` (the base ripple over RE + 1/gm within 25 % at every run) with ``tests/test_kick.py``, the filter sizes of every schematic in ``make currents`` with ``tests/test_currents.py``, the tail rows at tt and ss from -40 °C to 125 °C at both supply ends, and ``make sweep``.
   * - B31
     - The filter's Via1 to VEE sat under the router's strap vias
     - medium
     - The first filter layout dropped its capacitor's link to VEE through a Via1 inside the rail. The cells passed drc and abutment, but the routed block failed the kit's V1.a, V1.b and M2.c1 rules where the strap stacks on the rail landed on the same spot.
     - The link's Via1 sits 1.5 um above the cell bottom, clear of the rail, and Metal1 carries it down into the rail.
     - Check ``routed`` of the sign-off (kit DRC and LVS of the block).
   * - B32
     - A rail cut that the ptap strip bridged passed every check
     - medium
     - In a random fault draw, a VEE rail cut over one site of cml_ef_x1 passed drc, lvs, abutment, lef and the rail check, because the ptap strip's Metal1 bridged the cut at a third of the rail's width.
     - ``decks/supply_rails.drc`` judges the merged Metal1 in each rail's band: its net label, its centre on the cell edge, its 1.80 um width and no break from edge to edge. The one-site cut now fails with "VEE rail open over x 2.880..3.840 um, 0.600 um of 1.800 um left".
     - ``make decks`` and ``tests/test_decks.py``, with 22 planted rail cases on cml_ef_x1 from ``tests/cases/decks_planted.rb`` (cuts bridged and not, one grid step narrow, wide or shifted, a missing or swapped label) and every built cell.
   * - B33
     - The latch's and the selector's outputs were wired unalike
     - medium
     - Magic coupled the latch's Q 980 aF and Q_N 138 aF to the data pair's emitter node, and the selector's Y 637 aF and Y_N 149 aF to e1, because their cross-coupling runs and collector crossings were drawn at different heights. The symmetry deck compares device and contact layers only.
     - The selector holds the D1 pair inside and the D0 pair outside, so Y and Y_N are mirror images, and the latch's cross-coupling runs are mirror images that cross once with equal Metal1 steps. The latch's D to Q grew by 0.27 ps.
     - ``python3 -m cmlcells balance`` in ``make test``, 50 aF on every coupling and total of every output pair, with ``tests/test_balance.py``. It matches devices without the junction area that Magic gives to one finger of a shared diffusion, and merges parallel fingers before its symmetry search.
   * - B34
     - Duty-cycle distortion had no bench, and a start from one state faked it
     - medium
     - A bench that started with the data input held in one state read -0.75 ps or +0.85 ps on the buffer, by which state, because the npn13G2 self-heating keeps the side that conducted at the operating point warmer for nanoseconds.
     - Each logic cell's DCD bench toggles one data input at 10 GHz from its crossing point and takes the worst of eight periods. Each delay bench also times a copy with its data pair swapped, and twice the mean falling minus rising differential delay of both copies must agree with the signed DCD within 1 ps. On ``51e0200`` the worst DCD is 0.04 ps, against 2 ps.
     - Spec rows ``buf_dcd``, ``ef_dcd``, ``latch_dcd`` and ``mux_dcd`` at tt and ss, ``tests/test_dcd.py`` with the comparison at both corners, planted outputs and the fault patch ``tests/faults/buf_y_offset.patch``. With one copy alone the selector at tt misses 1 ps (1.064 ps), a listed miss.
   * - B35
     - The latch's CK to Q and hold tables disagreed with the arcs check
     - medium
     - With the filter, the characteriser's CK to Q fall at ss and 17 fF read 18.56 ps where signoff read 20.56 ps, because the characteriser opened the latch 150 ps after a data change and the arcs check holds each input for 2 ns. Its hold trial allowed half the real swing where signoff allows half of the stated levels.
     - Each CK to Q run walks to its hold state as the arcs check does (open, close, 2 ns, new data, 2 ns, open) and fails unless the pair holds the stored value at the edge. A hold trial also fails when a standing output passes the middle of its stated levels. The CK to Q fall at ss and 17 fF now reads 20.60 ps.
     - Check ``arcs`` at tt and ss (312 items), and ``tests/test_characterize.py``.
   * - B36
     - The bias pin's capacitance depended on where it was read
     - low
     - Through the filter, VB's capacitance at 1 GHz was 67.7 fF on the buffer at tt and a 10 mV step charged 118.6 fF in 500 ps, because the filter's capacitor sits behind its resistor.
     - The characteriser reads the bias pins at 10 MHz, below the filters' 0.9 GHz corner, which gives 210.9 fF, and the step's charge is counted over 2.9 ns, which gives 187.9 fF.
     - ``tests/test_characterize.py``, the step against the AC point within 20 %.
   * - B37
     - The selector's operating point failed again at bcs, 125 °C and 2.625 V
     - medium
     - After the filters and the redrawn selector, ``make sweep`` lost one state of ``mux_dc`` at swing_high: gmin and source stepping ended on a singular matrix at an inner collector node of the selector.
     - Both configurations add ``rshunt=1e12`` to ``noopiter``, 1 pA at a volt from every node to ground, which solves that state. More gmin or source steps and more iterations did not.
     - ``make sweep`` (20 rows) and ``tests/test_sweep.py``, which holds the two configurations and the VCE tests' header to the same options.
   * - B38
     - A cell was written in several places
     - medium
     - A cell's ports, levels, legal states, bias and fixture stood in ``cells/library.yml`` and again, as a second copy, in ``signoff/cml.toml``, so each Release 2 cell would have cost edits in both, with nothing to compare them.
     - ``python3 -m cmlcells config`` writes the ``[library]`` cells list and every ``[[cell]]`` entry from the cell table into ``signoff/cml.cells.toml``, which ``signoff/cml.toml`` includes. The table gains a ``signoff`` section with the level expressions of L0 and L1 and the mirror fixture, and each logic cell's toggle plan (the toggled pair, the output pair, the load cell and the held pins). The Makefile takes its cells from the folders under ``cells/``, and the generator fails when a folder has no table entry or an entry has no folder.
     - ``tests/test_config.py`` and ``tests/test_toggle.py``: the committed file equals a fresh generation, a folder without an entry and a garbled toggle plan fail, and the merged configuration gives signoff the cell entries of ``42a26a1`` key by key, with the ``[library]`` and ``[[corner]]`` paths that B39 moved as the only listed differences.
   * - B39
     - Steps read the committed views
     - medium
     - The characteriser took each cell's area from the committed ``lef/``, and the Makefile, the rail check and the currents check read the committed ``lef/`` and ``netlist/``, so a changed cell was characterised and checked against its stale abstract.
     - Every step reads what the steps before it wrote into ``build/``, and the netlists and LEF abstracts are file targets of make. Only signoff's rebuilt check reads ``lef/``, ``netlist/``, ``lib/`` and ``verilog/``.
     - ``tests/test_flow.py`` scans the flow's files for reads of a committed view, checks make's dependency graph, and plants a built LEF wider than the committed one to show that the characterised area follows it.
   * - B40
     - The rail and level checks kept parsers of their own
     - low
     - ``cmlcells rails`` read DEF and LEF with its own parser and ``cmlcells levels`` read Verilog with its own, each a second reader of a format that OpenROAD and Yosys read already.
     - The rail check reads ``build/block/cml_block.odb`` through OpenROAD's database (``openroad -python``), and the level check reads gate-level Verilog through Yosys's ``write_json``. On the merged ``main`` the rail check still finds 72 segments with the worst current 0.7675 mA and the worst drop 0.0720 mV, as before.
     - ``make rails levels`` and ``tests/test_rails.py``, ``tests/test_levels.py``. Yosys keeps the last of two connections to one pin without a warning, so a pin connected twice is not caught, a listed miss in ``tests/test_levels.py``.
   * - B41
     - Liberty had a reader and writer of its own
     - low
     - ``cmlcells/liberty.py`` parsed the kit's files and wrote the project's with its own code.
     - Liberty is read and written through the liberty-parser package. ``make libs`` regenerated ``lib/``: the table layout and the place of ``default_operating_conditions`` changed, and every group and figure is the same, and ``verilog/`` did not change.
     - Checks ``liberty``, ``arcs``, ``logic`` and ``rebuilt`` of ``signoff run``, ``tests/test_characterize.py``, ``tests/test_kit.py``. The package accepts a simple attribute without its semicolon, which the old reader refused, so those two garbled cases are listed misses.
   * - B42
     - SPICE was read in four places, and every search paid ngspice's start-up at each step
     - medium
     - The level, balance, currents, mirror, LEF, VCE and toggle code each read SPICE with rules of their own, which disagreed about ``$`` and ``//`` comments, and the balance check read ``meg`` as 1e-3. The characteriser and the kick check read wrdata files twice over, and the toggle search, the setup and hold searches and the mirror solver each bisected in their own code. Each step of a search started ngspice again, 0.32 s of start-up against 0.07 s for a ``reset``.
     - ``cmlcells/spice.py`` holds the one SPICE reader, read as ngspice 45 reads comments, continuations and case, one wrdata reader and one bisection, which fails when its ends do not pass and fail as expected or when ngspice stops partway. Each toggle search runs in one ngspice process and steps its frequency with ``alterparam`` and ``reset``, and each setup and hold search steps its offset with ``reset`` and ``alter``. No figure changed: the rebuilt ``cml_tt.lib`` and ``cml_ss.lib`` are byte-identical, including all 32 setup and hold figures, and all 302 values of the spec table, the eight toggle rows among them, are equal to those of ``3814d3f``. The setup and hold searches took 63 s in place of 85 s on 2 cores, and the toggle searches gained under 2 %, because a toggle simulation takes about 4 s against 0.3 s of start-up.
     - ``tests/test_spice.py`` (comments, continuation, garbled netlists and wrdata files, the bisection just inside and just past each end in both directions, a failure partway), and two cases in ``tests/test_toggle.py`` in which ngspice stops or gets a garbled ``tran`` at the third step and no figure may come out.
   * - B43
     - The duty-cycle comparison simulated the spec benches a second time
     - low
     - ``tests/test_dcd.py`` ran the duty-cycle and delay benches of the four logic cells at tt and ss through ``signoff sim``, 218 s of one core, to read figures that the sign-off run had simulated already.
     - ``make test`` runs the sign-off before the unit tests, and the comparison reads both benches' ngspice logs from that run (``build/signoff/cml/spec/``). It fails when the run is missing or when an input of the run has changed since. Its synthetic cases and the planted offset still run their own benches.
     - ``tests/test_dcd.py``, with reader cases for a figure printed twice, a value that is no number and a missing log.
   * - B44
     - The Liberty files were in fF where the kit's are in pF
     - high
     - OpenSTA takes the units of its commands from the first Liberty file that it reads, so a user's ``set_load 0.2`` in the kit's pF, after reading this library first, was taken as 0.2 fF with no warning.
     - The tt, ss and fast-corner files use the kit's units (1 ns, 1 pF, 1 uA, 1 pW, 1 kohm, 1 V), and every reader of a Liberty file (Verilog, datasheets, kit comparison) takes the file's own unit attributes.
     - ``make sta`` in ``make test``, ``tests/test_sta.py`` (a copy in fF read first with a 0.2 pF load is caught), ``tests/test_datasheet.py`` (the same figures from files in either unit set, a garbled or missing unit fails), ``tests/test_verilog.py`` and the checks ``liberty``, ``arcs``, ``logic`` and ``rebuilt`` of ``signoff run``.
   * - B45
     - No load or slew limits, and the block's clock follower drove past its table
     - high
     - A 200 fF load was extrapolated without a warning. With ``max_capacitance`` in place, the STA script found the block's one clock follower driving five latch clocks and about 21 fF of wire on each output, 55.6 fF on Y and 54.9 fF on Y_N against the 40 fF at the end of its table.
     - Every output of a logic cell has ``max_capacitance`` at the last load of its tables and every input ``max_transition`` at the last input slew. The bias pins carry no signal and have neither. The block drives its five latch clocks from three cml_ef_x1, two latches a follower, and ``make sta`` passes with the buffer's Y_N at 39.0 fF and the selector's D0_N slew at 39.1 ps against 40, the tightest pins. The block's fillers no longer include a cml_fill_4, so the routed check notes that cell as not placed.
     - ``make sta``, ``tests/test_sta.py`` (a planted 200 fF load is caught on ``uobuf/Y_N``), ``tests/test_block.py`` (serial order on the new clock nets), the routed check of ``signoff run`` and ``make rails levels``.
   * - B46
     - No fast-corner Liberty for hold analysis
     - medium
     - Hold is worst at the fast corner, and only tt and ss were characterised.
     - ``make sweep`` characterises ``lib/cml_fast_cold.lib`` at the sweep's fast_cold corner (bcs models, -40 °C, 2.625 V), and ``signoff/sweep.toml`` compares it as a rebuilt view. The latch's hold there is +1.3 ps to +6.9 ps, against about -4 ps to +2 ps at tt and ss.
     - ``make sweep`` and ``tests/test_fast_lib.py``, which runs signoff's liberty and arcs checks at fast_cold and catches planted copies with rise and fall swapped and with delays doubled. Signoff's leakage counts the mirror in the fixture, which the Liberty leaves out, and puts the latch 1.367 times off against its factor of 1.35, a listed miss with a stand-in that holds each cell's offset to the shared mirror draw within 2 %.
   * - B47
     - The LEF read order and the block's timing were not written down
     - low
     - The site LEF must be read before the cell LEFs, which the README did not say, and no script showed a user how to time the block beside the kit's cells.
     - ``doc/sta.tcl`` reads the technology LEF, the site LEF and the cell LEFs in that order, the kit's typical Liberty and then ``lib/cml_tt.lib``, extracts the routed wires and clocks CK at 20 GHz with CK_N as its inverse. ``python3 -m cmlcells sta`` fails on any warning or error line, on command units other than the kit's and on any pin past its limit.
     - ``make sta`` and ``tests/test_sta.py`` (a missing block, script or Liberty file each fail).
   * - B48
     - The datasheets held no timing, levels or conditions, and their pictures stayed in build/
     - medium
     - The pages gave pins, spec figures and power only, and their pictures were drawn into ``build/``.
     - Each page gives function and truth table, levels in volts at each corner, the conditions of each corner, delay and slew tables with rise and fall apart, setup and hold, the spec figures, power and area, and names the sign-off run. Its layout PNG (under 150 kB, generator in its text entries) and waveform SVG (generator in a comment) are committed beside it. A filler's page gives its size, pins and layout.
     - ``tests/test_datasheet.py`` (unit sets, picture size and labels, committed pictures, every number of the latch page against the Liberty files and the report).
   * - B49
     - xschem started outside the Makefile took the kit from the shell's PDK
     - medium
     - With ``PDK=nokit`` the kit's xschemrc takes its models from ``$PDK_ROOT/nokit`` and stops at a Tcl_AppInit error, and xschem still exits 0.
     - A project ``xschemrc`` at the root sets PDK to ihp-sg13g2 and sources the kit's rc. ``scripts/netlist.sh`` uses it and fails on a Tcl_AppInit error.
     - ``tests/test_xschemrc.py`` (nokit in the environment and in a home rc gives the built netlist, the kit's rc alone shows the error, a missing ``PDK_ROOT``, a ``PDK_ROOT`` without the kit and a planted rc error each fail).
   * - B50
     - The flip-flop, the first Release 2 cell
     - medium
     - The characteriser knew latches only, and the VCE bench could hold one stored pair, where a master-slave cell stores two, one of them inside the cell.
     - cml_dff_x1 is two latch cores on the template, master open while CK is low and slave while CK is high, each on its own 0.6 mA tail, the least that meets its rows. The characteriser writes an ``ff`` group with CK to Q arcs and setup and hold of D on the rising edge, and the VCE bench visits every state with master and slave each holding either value. In the sign-off run on ``97704aa`` its CK to Q is 15.88 ps at tt and 20.04 ps at ss (at most 30), setup plus hold 2.19 ps and 3.13 ps (at most 20), the clock rate with alternating data 26.18 GHz and 22.18 GHz (at least 20), the duty-cycle distortion 0.19 ps and 0.23 ps, the largest VCE 1.208 V, the swing 305.7 mV to 343.1 mV and each tail 0.582 mA to 0.602 mA.
     - Spec rows ``dff_*`` at tt and ss, the checks ``liberty`` (70 items), ``arcs`` (369) and ``logic`` (42) of ``signoff run``, ``python3 -m cmlcells window`` for setup plus hold with the characteriser's trials, and the flip-flop's cases in ``tests/test_characterize.py``, ``tests/test_vce.py`` and ``tests/test_dcd.py``.
   * - B51
     - The flip-flop's input pins cannot be reached by the router
     - high
     - In a trial of the block with cml_dff_x1 as the D0 path's second and third latch, OpenROAD's detailed router stopped with DRT-0073, no access point for CK_N. Magic's ``lef write -hide`` draws one Metal3 obstruction over the bounding box of the cell's two inner Metal3 bars (11.17 um to 55.07 um by 9.85 um to 26.85 um), which covers D, D_N, CK and CK_N, and the Metal2 obstructions close round each pin at 0.21 um. The latch has no inner Metal3, so its pins stay open.
     - Not fixed yet. The block does not place the flip-flop, which signoff's routed check reports and ``signoff/pending`` lists with this reason. Either the cell's inner Metal3 must stay clear of the band above its input pins or the abstract must carry that layer's obstruction shape by shape.
     - The routed check's ``uses/cml_dff_x1`` item, open in ``signoff/pending``.
   * - B52
     - The divider's clock input is too heavy for one follower
     - medium
     - cml_div2_x1 divides 40 GHz at ss only at 2.3 mA a tail (40.64 GHz; 39.6 GHz at 2.2 mA). In a trial of the block its CK input and wire loaded one cml_ef_x1 with 42 fF against the 40 fF at the end of the follower's table, and ``make balance`` found its Q and QM about 224 aF more coupled to VEE than their complements, about 150 aF of it from the outer risers of the channel that joins its two latches. The two-emitter hold clock device that stops a 1 GHz sine from adding edges slows its free-running frequency to 8.3 GHz at tt, so the second method of the dividing range is missed.
     - The divider is not in the library yet. In the demonstrator the Cherry Hooper buffer drives it, and an x2 follower is the other way to drive it from L0.
     - ``plan:cell:cml_div2_x1`` in ``signoff/pending``, with the measured values.
   * - B53
     - The flip-flop's hold trial let its outputs stand
     - medium
     - The slave switching at the capturing edge couples back into the master through its data pair, and a hold trial that did not store the other value first read the ss hold about 2 ps off the arcs check's.
     - Each hold trial of a flip-flop first stores the other value, as the arcs check's trials do.
     - Check ``arcs`` (369 items) and ``tests/test_characterize.py``.
   * - B54
     - Setup plus hold read from the Liberty file alone
     - low
     - signoff refuses a command bench that never reads the sign-off netlist, and a figure read from the Liberty tables has no simulation of its own.
     - ``python3 -m cmlcells window`` runs the characteriser's setup and hold searches at 20 ps slews on the sign-off netlist, and its row takes the larger setup of rising and falling D plus the larger hold. A direct transient at tt captures at the Liberty's 10.94 ps setup and misses 30 % short of it.
     - Spec row ``dff_setup_hold`` and ``tests/test_window.py``.
   * - B55
     - The flip-flop's inner hold bases faced each other across the gap of its cores
     - low
     - With the two latch cores 0 to 4 sites apart, the slave's Q hold base coupled to the master's QM_N, and Q and Q_N came 43 aF or more apart.
     - The cores sit five sites apart, where the worst pair is 10.4 aF.
     - ``make balance``.
   * - B56
     - Mirror power counted the reference twice
     - low
     - The power run fed IREF from VCC, then added V(IREF) times 100 µA.
     - The mirror's VCC gets its own supply in that run.
     - ``tests/test_characterize.py``, against VCC times I(VEE).
   * - B57
     - No page said that toggle rates come from ideal sine sources
     - low
     - Fed through a cml_buf_x1's output resistance, cml_ef_x1 fails its 40 GHz row at ss.
     - Every page and the README say so, beside the follower's figures too.
     - The pages that ``python3 -m cmlcells datasheet`` writes.
