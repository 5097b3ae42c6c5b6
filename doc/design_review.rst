Design review
=============

The plan was reviewed twice before design work, by hand calculation only, and
its layout, model, sequencer bench and flow sections were read once more against
the built netlists. Each table keeps every case that held, its severity, what the
design does about it, and the bench, test or run that covers it. The
self-test, the first mode added after the macro, changed the architecture, so
its circuit was reviewed in the same way, by hand calculation and the first
simulations of its bench, and has a table of its own at the end.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The NMOS path sets the latch during power-up, because its output starts
       low and the inverter after it drives the pull-down.
     - high
     - A MIM capacitor C_NU lifts the NMOS-path output with its rail. The path
       now runs on vddf (see R5), so C_NU goes from ``nout`` to vddf, at 20 fF
       (about twice the node's capacitance to VSS) rather than five times,
       because the larger value raised V_on of the path beyond the share that
       channel 1 can give. The power-on clear ``por`` also holds every q low
       until vddf is up.
     - ``powerup`` bench at every corner (``powerup_clear``), and once outside
       CI with 10 mismatch samples at ff_hot (``signoff sim`` with
       ``--samples 10``): code 0 in every sample, for the fresh and the gated
       copy.
   * - R2
     - The ladder cannot reach 20 reads with bursts on VDD only.
     - high
     - Node 0 of every bench is the VSS pin, and the board ground sits behind
       its own 5 Ohm, so bursts run on both rails with the sequencer on VSS.
     - ``ladder`` bench (``code_ladder``, 20 reads at tt).
   * - R3
     - A V_on taken from a step puts the model 7 to 14% off.
     - high
     - The model bench takes V_on from a bisection of the peak gate drive of
       the benches' own 250 MHz damped burst, applied to the gate of each
       isolated sensing path, and the share from a small step.
     - ``model`` bench (``model_agreement``, 1.1% at tt).
   * - R4
     - A deep trough after a set erases the latch at ss_cold.
     - medium
     - The latch, both pull-down drains and the reset device run on vddf,
       filtered by ``tdc_rail``. The latch is skewed by sizing, with no skew
       capacitor.
     - ``vdd_pos_set`` at ss_cold and the read after 2.275 V in ``readclear``
       at every corner (``read_clear``).
   * - R5
     - Bursts of 2.275 V on 3.6 V put 5.9 V across devices rated for 5.3 V,
       and the models do not break down.
     - medium
     - Every burst bench prints the peak drain-source voltage of every MOS at
       2.275 V. The PMOS sensing path is cascoded and the NMOS path runs on
       vddf (second review, case 3).
     - Project rows ``vds_peak_vdd_pos``, ``vds_peak_vdd_neg``,
       ``vds_peak_vss_pos`` and ``vds_peak_vss_neg`` (at most 5.3 V, every
       corner).
   * - R6
     - Trip searches that reload the circuit take CI past 30 minutes.
     - medium
     - Every search is a fresh transient from ``.ic`` with ``alter`` on a
       source. The trip deck holds four copies of the IP and advances all four
       bisections in one transient.
     - CI time printed by ``.ci/run``.
   * - R7
     - A gated VDD domain reads as code 1111.
     - medium
     - ``tdc_obuf`` is two inverters on VDDL fed from q, and q is held low by
       ``por`` while vddf is down.
     - ``powerup`` bench, which ORs the CODE outputs from the start of the ramp
       with VDDL already on.
   * - R8
     - Thresholds alone use up the corner allowance at ff_hot.
     - medium
     - The trip points are centred at tt, and each is reported at all three
       corners and over 10 mismatch samples.
     - ``trip_ch1`` to ``trip_ch4`` at every corner and their ``_mismatch``
       rows.
   * - R9
     - The power-up lag budget used too small a tau.
     - low
     - The budget takes each corner's own tau, up to 1.6 us, and ramp rate,
       and sets the lag against each sensing path's threshold with its
       bleeder at the low vddf of the ramp, which is lowest with hot, fast
       transistors (P1).
     - ``make crossings``: ``powerup`` and ``supply_order`` at tt, ss and ff
       with wcs passives, at -20 and 85 C and both ends of each bank's supply
       (doc/corners.md).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - A latch left set when VDD is gated off can power up set again, because
       q keeps a few hundred millivolts while qa is at 0 V.
     - high
     - ``tdc_lshift`` makes ``por`` from a VDDL inverter whose input is vddf,
       and an NMOS in each channel holds q low while ``por`` is high.
     - Project row ``powerup_regated``: the powerup bench sets every latch,
       gates VDD off for 10 us and ramps it again.
   * - S2
     - A larger burst between the firmware's read and its clear is erased
       unread, and so is one caught while only some code bits have passed
       their synchronisers.
     - high
     - ``tdc_seq`` takes ``clear_code``, the code that the firmware read, and
       clears only if it equals the present code. Otherwise ``event`` stays
       high for another read.
     - ``tests/test_seq.py`` (Icarus), cases ``refuse_larger_burst`` and
       ``refuse_partial_code``.
   * - S3
     - Devices can exceed their breakdown voltage with every row met, and plain
       stacking does not prevent it.
     - medium
     - PMOS cascode with its gate on VSS and NMOS cascode with its gate on
       vddf in the PMOS path, and the NMOS path on vddf.
     - Project rows ``vds_peak_*`` (see R5).
   * - S4
     - The drawn channel gets one bench where the binding row needs four burst
       cases.
     - medium
     - ``signoff/tdc_ch1.toml`` to ``signoff/tdc_ch4.toml`` run the benches
       ``ch1_burst`` to ``ch4_burst``, which share one board
       (``benches/ch_burst.inc``). Each holds channel N alone with the
       schematic rail, shifter and code buffer and drives all four burst cases
       at 0.7 and 1.3 times its nominal trip point at the pins.
     - Rows ``chN_vdd_pos_clear`` to ``chN_vss_neg_set`` of
       ``signoff/tdc_chN.toml`` at every corner, on the extracted channel.

Review of the layout, model, sequencer bench and flow plan
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - A planted divider slip in channel 1 fails no row, because the PMOS
       path caps a raised trip point about 5% above the NMOS path, and
       channel 1 runs from its layout.
     - high
     - Circuit faults go into schematic cells (channels 2 to 4) and are run
       before they are relied on. The pull-down gate of channel 3 taken from
       ``nout`` instead of ``gdn`` sets the channel with no burst. C_NU of
       channel 2 returned to VSS was tried first and was not caught: the
       ``powerup`` bench at tt still gave code 0, because the bleeder lifts
       ``nout`` with vddf during the 10 us ramp. The slip that moves the model
       types C_NB of channel 4 with channel 1's value, which raises the plate
       ratio s_n from 0.525 to 0.842 and lowers the trip point from 1.74 to
       1.76 V to 1.09 V at tt. Since channels 3 and 4 are drawn, each circuit
       fault types its slip into the schematic and into the layout script,
       and rebuilds the layout.
     - Faults ``circuit_pulldown_gate`` (row ``vdd_pos_clear`` at every
       corner) and ``circuit_divider_share`` (row ``trip_ch4`` at every
       corner).
   * - T2
     - A scoreboard that predicts the code from the largest burst since the
       last clear fails on correct logic, or can never catch the missing
       clear_code comparison.
     - high
     - The bench ``logic`` runs tdc_seq around esd_tdc_model in Icarus. Its
       scoreboard counts a burst from its first peak plus three clock edges,
       resets on a power cycle of VDD, predicts a clear from the code two
       edges before the request, and takes a burst from then until 20 ns
       after rst falls as lost by design. Bursts start 2 to 14 ns after a
       clock edge, so the first peak and the trip of either polarity fall
       between the same two edges.
     - Directed cases (a) to (d) of the bench, rows ``logic_bench`` and
       ``logic_checks``, and fault ``logic_clear_compare``. On a scratch copy
       with that fault patched in, the bench gave 56 failures: 3 in case (d),
       4 in case (e) and the rest in the random rounds. Cases (a) to (c) gave
       none, because none of them moves the code between a read and its
       clear.
   * - T3
     - MIM capacitors drawn with the tap on the top plate fail LVS against a
       schematic that lists VDD first, and unlabelled inner nets cannot be
       probed in the extracted netlist.
     - medium
     - Every MIM of the four channels lists its top plate first (``XCNT yn
       vdd``, ``XCPT xp vdd``, ``XCNU nout vddf``). The layout of every
       channel (``layout/tdc_ch.py``) draws them so and labels ``qa``, ``q``, ``nout``, ``gdn``, ``yn``,
       ``xp``, ``pm``, ``np`` and ``bm`` in the top cell.
     - ``lvs`` of ``signoff/tdc_ch1.toml`` to ``signoff/tdc_ch4.toml``, and
       every bench of ``signoff/esd_tdc.toml``, which probe these nets on the
       extracted channels.
   * - T4
     - The stock flow's metrics give one slack for both corners and no
       derate.
     - medium
     - flow/run.sh runs the stock flow with CORNERS of slow and fast, then
       loads 6_final.odb with both corners' Liberty and the final SPEF in
       OpenROAD and times each corner alone. This OpenROAD has no corner
       option on ``report_worst_slack``, so each corner is reported by
       ``report_checks -scenes`` and the reader requires the worse of the two
       to equal ``report_worst_slack``. The derate is read back from
       6_final.sdc, and the reader fails on a missing corner, figure or report.
     - Bench ``flow`` (rows ``flow_setup_slow`` to ``flow_route``) and
       tests/test_flow_figures.py on typed-out reports.
   * - T5
     - A model with a fixed V_on is flat against burst frequency, while the
       transistors move 5 to 7% between 125 and 500 MHz.
     - medium
     - The model keeps a fixed V_on, so its trip point is flat against burst
       frequency and decay. The trip bench runs on the transistors at 125 and
       500 MHz and at 8 and 50 ns decay, and the model is bisected at nine
       frequencies and nine decays with the tt parameters. The datasheet shows
       both. At 125 MHz the model reads channel 1 8.5% high.
     - ``make plots`` (decks of ``corners/shape.toml`` at tt, and
       ``scripts/plots.py model``), outside CI. ``model_agreement`` judges the
       model at 250 MHz only.

Review of the plan for the drawn blocks and the macro
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - Once ``signoff/esd_tdc.toml`` lists the drawn macro, its flat
       extraction names channel 1's latch node ``xch1_qa``. signoff renames
       a deck's probes only for a copy of the flat cell at the deck's own top
       level, so the latch ``.ic`` lines, the saved nodes and the peak probes
       inside the board subcircuit point at nothing, and the model bench is
       never renamed.
     - high
     - Every deck places each copy of the IP at its own top level. The
       trip and burst decks take their four copies from
       ``benches/board.inc``, whose board subcircuit holds only the sources,
       the 5 Ohm, the clear driver and the loads. The model bench maps
       ``xchN.net`` to ``xchN_net`` itself when its netlist holds
       ``esd_tdc`` flat, and inlines the board include so that its latch
       lines follow.
     - ``tests/test_vds_probes.py`` (the board's ``.ic`` and ``.nodeset``
       lines name real nodes of top-level copies) and
       ``tests/test_model_bench.py`` (the mapping). Before the switch,
       ``signoff sim`` on a trial configuration listing the drawn macro ran
       ``burst_vdd_pos`` at tt (every channel clear at 0.7 and set at 1.3
       times, peak drain-source 3.98 V) and ``trip`` at tt with its 10
       mismatch samples (nominal channels at 1.001, 1.199, 1.447 and 1.744
       V) on the flat extraction, and the model bench at tt reported its
       netlist as flat and met its row (1.61%). Since then every bench of
       ``signoff/esd_tdc.toml`` runs on the flat extraction of the drawn
       macro, in every CI run.
   * - L2
     - A patch to the schematic of a drawn channel alone changes no simulated
       figure, so the circuit faults in channels 3 and 4 would no longer be
       caught.
     - medium
     - Each circuit fault is one patch that types the same slip into the
       schematic and into the matching line of ``layout/tdc_ch.py``, with
       ``build = "make layout"``, so LVS still matches and the named row
       fails on the rebuilt, re-extracted channel.
     - The faults check of ``signoff/esd_tdc.toml``
       (``circuit_pulldown_gate``, ``circuit_divider_share``). Run once on
       the drawn channels before it was relied on (``signoff run
       signoff/esd_tdc.toml --only faults``): the pull-down slip set channel
       3 at 0.7 times its trip point at every corner, and the share slip put
       channel 4 at 0.98 to 1.20 V, below its 1.3125 V limit. Under each
       slip the rebuilt channel still passed DRC and LVS.
   * - L3
     - The CI budget rested on one clean-clone run, and nine configurations
       run one after another.
     - medium
     - ``.ci/run`` runs the configurations side by side, up to four at once,
       prints each log and verdict in order, and prints its CPU and wall
       time. The faults are aimed at short benches.
     - The CPU and wall time that ``.ci/run`` prints, recorded in the README.
       Before the switch to the flat macro, one ``trip`` run at tt with its
       10 mismatch samples took 1,419 s of CPU on the flat extraction, about
       129 s a run against 131 s on the leaves, so the IP's configuration
       moved to the flat macro. The clean-clone CI run on commit bb0509e, with
       nine configurations and every IP row on the flat macro, took 61.7
       minutes of CPU and 832 s of wall time on 8 cores. On 2 cores that CPU
       alone would need at least 31 minutes of wall time (CPU time halved; no
       run on 2 cores was made). The run on commit d587bc8, with the same IP
       netlists and figures, took 76.1 minutes of CPU and 1,016 s of wall
       time, which on 2 cores would need at least 38 minutes; the spread
       between runs is not traced to a cause. With the self-test, ten
       configurations and 41 rows, the run on commit cbec6bf took 104.9
       minutes of CPU and 1,331 s of wall time on 8 cores, within the 30
       minutes there; on 2 cores it would need at least 52 minutes, over the
       aim. The self-test's switches made each trip run slower (104 s of CPU
       alone before, 138 s after, with the nodesets of doc/failures.md).
   * - L4
     - A self-test step injected through a MIM on the quiet side of a
       divider reaches the gate only as (1 - s) times the step, too little to
       trip channels 1 and 2, and a MIM beside the divider moves channel 4
       past its limit at ss_cold.
     - medium
     - The self-test drives each tap node directly. While TESTN is high, an
       NMOS and a PMOS in series lift yn of every channel to VDDL, and while
       TESTP is high, an NMOS pulls xp of every channel to VSS. The driver
       cell tdc_test shifts both inputs to vddf. The switches add a few fF to
       each 2 pF tap, so no channel needed recentring: at tt the flat macro
       trips within 1% of nominal, as before.
     - The five ``selftest`` rows of ``signoff/esd_tdc.toml`` on the flat
       macro at every corner (every channel set by each input, every channel
       cleared 5 us after it, nothing set before), the four ``test_drive``
       rows of ``signoff/tdc_test.toml`` through the drawn driver, every
       trip, burst and power-up row with the switches in place, and
       ``tests/test_selftest_bench.py`` for the bench's counting.
   * - L5
     - Straps on TopMetal2 fall outside a LEF that covers Metal1 to
       TopMetal1, and LU.b goes unmeasured outside channel 1.
     - medium-low
     - ``make rules`` runs ``layout/rules.py`` on every drawn leaf and on
       the macro in CI. ``layout/write_lef.py`` puts every shape of every
       metal of the macro, TopMetal2 included, under a pin or OBS; the VDD
       and VSS pins are the TopMetal2 straps themselves.
     - ``make rules`` in ``.ci/run`` (the macro's farthest N+ or P+ from a
       tie is 4.9 um), the lef check of ``signoff/esd_tdc_macro.toml``, its
       ``[[rebuilt]]`` comparison of lef/esd_tdc.lef with a fresh build, and
       ``tests/test_write_lef.py``.

Review of the self-test
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - A single PMOS from vddf onto yn sees vddf minus the tap's lowest swing
       from drain to source: about 5.65 V at ff_hot in the 2.275 V burst on
       channel 1, whose yn swings about 2 V below VSS.
     - high
     - yn is not driven from vddf at all (M2). Its PMOS has its gate on VSS
       and VDDL behind it, so it sees at most VDDL plus the swing.
     - ``vds_peak_*`` rows. The worst device in the burst benches is now
       XMTP of channel 4 (xp rises with VDD through C_PT), at 4.65 V at
       ff_hot on the flat macro (CI run on commit 5cfe17b), under the 5.3 V
       row.
   * - M2
     - vddf comes through 120 kOhm from a 1 pF reservoir, while four 2 pF
       taps need about ten times its charge, so a drive from vddf collapses
       the rail before any tap passes V_on.
     - high
     - Found in the first selftest run (doc/failures.md). yn is lifted from
       VDDL, which is always on and stiff.
     - ``selftest_nmos_paths`` at every corner.
   * - M3
     - A lone NMOS from VDDL with its gate at VSS conducts whenever the tap
       swings more than a threshold below VSS, which clamps the negative
       lobe of every burst on yn and lowers the trip point of negative-first
       bursts. A PMOS with its n-well on VDDL forward biases its drain once
       yn rises past VDDL plus a diode drop.
     - high
     - A switch from VDDL in series with a PMOS whose gate is on VSS and
       whose n-well is its own, on the node tm between them. The switch was
       first an NMOS with its gate at vddf level and is now a PMOS on VDDL
       (B1). The PMOS on VSS blocks the tap's swing below VSS, and no
       junction on the tap itself can be forward biased. The NMOS switch also
       blocked the swing above VDDL; the PMOS switch lets a swing of yn past
       VDDL plus a junction into VDDL, which happens only past twice the
       sensing drive, after the channel has set (B1). Found by hand
       calculation; the single-device variants were not simulated.
     - Every trip row at every corner and the burst rows, with the switches
       in place, both polarities.
   * - M4
     - After a test the tap decays through the 500 kOhm lag, and while it
       still turns the sensing device on, a clear does not take, because the
       channel sets again when rst falls.
     - medium
     - The datasheet asks for a clear no sooner than 5 us after the test
       input falls, and the bench clears at exactly that time.
     - ``selftest_nmos_cleared`` and ``selftest_pmos_cleared`` at every
       corner.
   * - M5
     - One input that drives both taps at once would let a working PMOS path
       hide a broken NMOS path, since either one sets the latch.
     - medium
     - Two inputs, TESTN for the NMOS paths and TESTP for the PMOS paths,
       each with its own bus driver (now on VDDL, B1 and B4).
     - ``selftest_nmos_paths`` and ``selftest_pmos_paths``, and the cases
       with a broken path in ``tests/test_selftest_bench.py``.
   * - M6
     - A self-test overwrites the code, so an event that arrives before the
       test and is still unread is lost.
     - low
     - The datasheet asks the firmware to read and clear any event before a
       test. The sequencer has no test command in this version.
     - The datasheet's self-test sequence; no bench.

Review of the second bank
-------------------------

The second bank, on a 1.65 to 1.95 V I/O supply, was reviewed by reading the
plan against the built project, and B1, B2 and B4 were reproduced on the flat
extraction of the macro before the change. Each case below was then run again
on the changed design.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - The self-test's NMOS lift was an NMOS from VDDL with its gate on tn at
       vddf level, a source follower that passes VDDL only while vddf stands
       a threshold above VDDL. On 1.8 V it lifted yn to 0.64 V at tt and
       64 mV at ss_cold, below the drive that the NMOS paths need.
     - high
     - The lift switch XMTN is a PMOS on VDDL, in an n-well of its own on
       VDDL, whose gate tn is driven by an inverter on VDDL from TESTN. Its
       drive is VDDL on either supply, and the TESTN shifter to vddf is gone.
       The TESTP switch XMTP takes its gate from VDDL too (B4), 4 um wide.
       In a burst that lifts yn more than a junction above VDDL, XMTC and the
       drain junction of XMTN clamp yn into VDDL. That happens only past
       twice the sensing drive, after the channel has set.
     - ``selftest_nmos_paths`` and ``selftest_nmos_cleared`` of
       signoff/esd_tdc_io.toml and signoff/esd_tdc.toml at every corner.
   * - B2
     - The NMOS cascode XMBC, gate on vddf, handed np to the pull-down gate bm
       as a source follower, so bm stayed a threshold below vddf: 0.79 V at
       tt on 1.8 V and 0.66 V at ss_cold on 1.65 V, and no latch flipped
       through the PMOS path.
     - high
     - XMBC is a PMOS pass device with its gate on VSS, in an n-well of its
       own on np, so bm follows np to its full level. The first fix, a clamp
       of bm a junction above vddf, overstressed the bleeder and set every
       latch when VDDL came up last (doc/failures.md, section Second bank).
       With the pass device bm may reach the burst's peak, so the bleeder is
       split into two halves in series, and a third weak bleeder holds np at
       VSS at rest, without which the operating point of every mismatch
       sample needed four times the CPU time. With one set of plates for both
       banks, the PMOS path trips 3.4 to 5.6% above the NMOS path on each bank
       (model bench of the CI run on commit 26ac622, tt), the most for channel
       1, whose share is already near 1.
     - ``selftest_pmos_paths`` and ``model_agreement`` of both
       configurations, whose model bench bisects V_on of the PMOS path, and
       the ``vds_peak_*`` rows of signoff/esd_tdc.toml.
   * - B3
     - A negative-first burst of 2.275 V takes VDDIO about 0.86 V below VSS
       at ss_cold on 1.65 V. Every n-well on VDDIO is then forward biased into
       the substrate, which neither the kit's MOS models nor a capacitance-only
       extraction show.
     - medium
     - The burst and trip boards (benches/board.inc) add the n-well to
       substrate diodes of the macro's VDD pin, with the area of the four
       vdd wells of the layout (23.6 by 7.2 um each), modelled by the kit's
       deep n-well to substrate diode, the nearest to a lightly doped well on
       the substrate. The burst benches print the lowest pin voltage and the
       current through these diodes while the pin is below VSS. The
       datasheet asks for a reverse clamp that holds VDDIO above VSS minus
       0.7 V. In the layout nout, qa and q lie 49 to 56 um from the vdd well,
       with the substrate ties of the NMOS ring between, and LU.b holds.
     - ``vdd_min_v`` and ``well_below_vss_ma`` of the burst benches of
       signoff/esd_tdc_io.toml at every corner, and ``make rules``. The
       current includes the junctions' displacement current, so it is an
       upper bound of the forward current.
   * - B4
     - With VDDIO up and VDDL at 0, every pull-down of the clear and test
       shifters was off, so each cross-coupled pair sat near mid-rail and
       resolved on mismatch, and a tp that resolved high would set every
       PMOS path.
     - medium
     - The test driver has no shifter at all: tn and tp are driven on VDDL
       (B1), so both are low while VDDL is down. A weak pull-up on the TESTP
       pair alone was tried first and did not hold tp low at ff_hot, where the
       pair sat at half of vddf early in the ramp (doc/failures.md). The clear
       shifter keeps its pair, whose rst can only clear, with a weak PMOS
       pull-up with its gate on VSS on node a, about 1 uA and far weaker than
       the pull-down that fights it in a clear, so it rests idle with no VDDL.
     - ``supply_order`` and ``supply_order_mismatch`` (10 samples) of both
       configurations: the bank's supply settled with VDDL at 0, then VDDL
       ramped, code 0000 at every corner.
   * - B5
     - A second configuration adds about 60 minutes of CPU, which takes CI
       past 30 minutes.
     - medium
     - The two-bank bench runs the sequencer through d_cosim, the self-test
       fault aims at the short burst bench of channel 1's configuration, and
       .ci/run starts the two banks' configurations first.
     - The CPU and wall time that .ci/run prints, on a clean clone with both
       configurations.
   * - B6
     - The model's 3% goal on burst shape is finer than the trip search of
       the benches resolves.
     - low
     - Belongs to the burst-following model, which is not built in this
       version.
     - Not covered yet: the model bench's shape row comes with that model.
   * - B7
     - The mismatch record resolved only the bisection step, so its sigma
       measured the step.
     - low
     - ``make mismatch`` runs its own trip deck (benches/trip_fine.sp),
       bisecting 0.9 to 1.1 times nominal in 8 steps, 0.08% of nominal, on
       each bank.
     - doc/corners.md's mismatch record on commit e7db25b: 20 samples a
       bank, not the target's 100, with sigma 2.7 to 5.2 mV.

Power-up crossings
------------------

This case was found by runs of the power-up benches at crossings with wcs
passives, not by a review, and the changed channels were run again there.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - With wcs passives at 85 C a 10 us ramp set channels 1 and 2, as the
       bleeders were weak at low vddf.
     - high
     - Helper on nout while por is high, bleeder on bmh from VDDL.
     - ``make crossings``.
