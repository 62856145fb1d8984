Design review
=============

Two reviews of the plan, made before its sequential cells were drawn, found the cases
below. Each is a case in which the planned design fails, given with the change that
answers it and the test or run that shows the change holds. Where the part concerned
is not built yet, the row names the later work that covers it, and the case stands in
signoff/pending until then.

The library currently holds the template, the generator (netlist, placement with
folding, device primitives, channel and maze router, routing by segments joined by
met1 trunks, views), rs_dff_1, rs_edff_1, rs_inv_1, rs_tap_1 and rs_xor2_1 (dpl10, the
study's winner at the library sizing) through signoff, rs_dff_1, rs_edff_1, rs_inv_1
and rs_xor2_1 characterised at tt and ss, the XOR study, and a router suite of eleven
test cells. rs_edff_1 fails the latch-up tap distance of signoff's drc, because it is
wider than twice the tap distance, and the edff_window bench is not written yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - In the first channel model the poly contact pad of the inverter's gate lay
       0.24 um from the output li1 centre to centre, which leaves 0.07 um against
       the 0.17 um li1 spacing. A gate then reached only two met1 tracks, while the
       master latch of rs_dff_1 needs three gate-driven nets over one span. Output
       pins fell between pin grid points.
     - The router was redrawn. It has li1 in both directions with horizontal runs in
       the channel, poly heads, staggered contact rows in a wider channel, met1 jogs,
       a maze phase with negotiated congestion after the channel phase, and pins
       that cover two free access points.
     - The router unit test on the inverter contact case and
       ``rift cell rs_inv_1 --show-router`` with no miss. rs_dff_1 routes its 13
       nets with no miss in the 17 sites of sky130_fd_sc_hs__dfxtp_1, in every
       build. The same for rs_edff_1 comes with that cell, before the template is
       frozen.
   * - R2
     - high
     - With only the five central cells the ORFS resizer and clock tree steps stop
       because no buffer exists, ABC will not map onto an inverter and an XOR, and
       the first par8_err left rs_inv_1 out.
     - par8_err is a structural netlist routed by the project's own OpenROAD script
       with no resizing, clock tree or port buffers, and with rs_tap_1 as filler.
       ORFS takes over in the core phase. Every row cell is instantiated and kept.
     - Not built yet. ``rift block tests/cases/par8_err.v`` in CI and signoff's
       routed check come with the block. Until then ``routed`` stands in
       signoff/pending.
   * - R3
     - high
     - A rule change was committed without regenerating lef/rs_inv_1.lef. The build
       overwrote the committed views before ``signoff run``, so [[rebuilt]] compared
       each file with itself and passed.
     - Views are written under build/ and copied by ``make views``. [[rebuilt]]
       pairs each committed file with its build/ twin.
     - The configuration test that every [[rebuilt]] pair names a committed path
       and a different twin under build/, and signoff's rebuilt check.
   * - R4
     - high
     - rs_edff_1 at ss with D changing just before setup and 39 fF on Q. ERR is
       enabled from Td (650 ps) until clock-to-Q plus the XOR delay (about
       1,120 ps), so data on time raises ERR. The old rule compared Td with
       clock-to-Q only.
     - The comparator reads the slave's inner node M. Td must exceed clock-to-M at
       the setup edge (with its push-out, at the slowest clock slew) plus the
       comparator delay and a margin, at every corner.
     - The R4 run of benches/edff_runs.py (``make edff``) at tt and ss: D changes
       5 ps before the Liberty setup, to the value Q does not hold, with CLK at the
       slowest constraint slew (0.43 ns) and 60 fF on Q. EN opened 298 ps (tt) and
       505 ps (ss) after SB and the comparator had settled, in the ``make edff`` of
       the .ci/run that the README's Run times section names, with D through its
       input inverter and Q driven from SB. The edff_window cases at both clock slews come with the next issue.
   * - R5
     - high
     - The planted fault that moves the shadow latch onto the main clock phase, with
       ERR gated by CLKD alone. The shadow latch opens at the falling edge of CLK
       while CLKD is still high, so ERR still rises and the window widens instead of
       collapsing. The fault had no build step, so its copy kept the old layout.
     - ERR is enabled by CLK and CLKD together. Each fault has a build that
       regenerates rs_edff_1. The high phase of CLK must exceed Td plus the ERR
       delay, which Liberty states as the minimum pulse width.
     - ERR is enabled by D1 and CLKD in rs_edff_1, where D1 follows CLK two gate
       delays later. The [[fault]] shadow_on_main_clock, which must fail the window
       width row, comes with the edff_window bench. The fault err_contact_cut has a
       build that regenerates and extracts rs_edff_1 alone.
   * - R6
     - high
     - An nfet_01v8 of 0.36 um. ngspice stops with "could not find a valid
       modelname", and Magic extracts a narrow standard-cell nfet as
       special_nfet_01v8, which netgen does not equate with nfet_01v8.
     - nfet fingers start at 0.42 um, and the netlist stage rejects any size
       outside the model bins with a message that names the device.
     - The netlist test in which a 0.41 um nfet is rejected, a 0.42 um nfet is
       accepted and a garbled size is rejected.
   * - R7
     - medium
     - Step 1 of the XOR study balances rise and fall at a P to N ratio of about
       2.85 at tt. cmos12 with doubled series devices then needs 2.9 um pfets and
       1.04 um nfets, more than one finger holds, and the generator could not fold.
       The area formula gave the kit's hd xor2_1 10.72 um2 instead of 8.76 um2.
     - Placement folds a device wider than its band into equal fingers. The study
       prints the measured ratio, rs_inv_1's sizes are stated as chosen, and every
       area is taken from the cell's own boundary.
     - The placement test that folds a device just over its band into two fingers
       and leaves one at the band whole. Step 1 of the study, in doc/xor_study.md,
       measured 2.93 (wn 0.42 um, wp 1.23 um) in the ``.ci/run`` of 65693ad, and
       the study's device table gives the folded sizes.
   * - R8
     - medium
     - The window bench as a plain deck with fixed times. An edge case 20 ps outside
       the tt window lies 160 ps inside it at ss, where delays are 1.45 times
       longer. Edges found from ERR inside the deck could never fail.
     - edff_window is a command bench that reads the setup and hold of D from each
       corner's Liberty file and places the edge cases at max(5 ps, 2 %) around
       them.
     - Not built yet. edff_window at tt and ss, and a test that compares the
       Liberty window with a second simulation, come with rs_edff_1. S3 changes how
       the edges are found.
   * - R9
     - medium
     - CI on 2 cores. Bisection of the flop constraints needs about 432 flop
       transients per corner at 0.8 to 1.7 s each, so characterisation takes about
       3,200 CPU s instead of 1,400 and CI about 60 minutes.
     - A secant search seeded from the neighbouring grid point, constraint grids
       split across jobs, faults that rebuild rs_edff_1 alone, step times printed
       by CI, and the budget restated.
     - CI prints the CPU and wall time of each step in every run. The secant search
       and the measured flop figures in the README come with rs_dff_1.
   * - R10
     - low
     - A long-channel inverter for the delay line. With L above 0.21 um a gate no
       longer fits one 0.48 um site.
     - The delay line has a recipe that spans several sites.
     - The delay line of rs_edff_1 is five stages over ten sites, two of them with
       two devices in series, all at L = 0.15 um. Its DRC is clean but for the
       latch-up tap distance, which fails on the cell's width (signoff/pending).

Second review
-------------

The second review worked from the plan and the specification alone and simulated
nothing. Every case concerns rs_edff_1. Cases S1 to S4 came from a second reading of
the plan, and T1 to T3 from one reviewer's reading of the revised cell; the T numbers
of this table are the review's own, apart from those of the mutation table below.
The runs named here are those of rs_edff_1 as drawn, and the bench cases stay on the
pending list until edff_window exists.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Rule for rs_edff_1
     - Covered by
   * - S1
     - high
     - ERR is a pulse inside the high phase of CLK, because its enable
       CLK and CLKD ends when CLK falls. A flip-flop that registers ERR (or the
       block's error flag) at the next rising edge of the same CLK always samples 0.
       Liberty's rising-edge arc from CLK to ERR tells timing analysis that ERR holds
       until that edge, and the bench judges only the peak of ERR, so both pass.
     - ERR must stay valid until after the next rising edge of CLK. M xor S is held
       in a latch that is open only while CLK and CLKD are both high, and ERR is
       driven from it. edff_window gains a case that captures ERR in rs_dff_1 at the
       next rising edge and expects 1.
     - rs_edff_1 has the ERR latch, enabled by D1 and CLKD. The capture run of
       benches/edff_runs.py at tt and ss raised ERR with D inside the window, and an
       rs_dff_1 on the same CLK took it as 1 at the next edge (the local build and ``make edff`` that the README's Run times section names). The
       edff_window case stays on the pending row ``plan:edff:err_capture``.
   * - S2
     - high
     - A CLK low phase shorter than Td. CLKD is then still high from the previous
       cycle when CLK rises, so CLK and CLKD are both high while M already holds the
       new value and the shadow latch still holds the old one. ERR rises for data on
       time. The plan bounds only the high phase of CLK, and no bench case shortens
       the low phase.
     - The low phase of CLK must exceed the falling delay of CLKD plus the turn-off
       of the ERR enable and a margin. Liberty states it as the minimum low pulse
       width of CLK, and edff_window runs changing data on time at that width.
     - The characteriser states the low width as the longer of 1.1 times the
       shortest low phase that keeps ERR low with data on time and 1.1 times the
       fall of CLKD. The low pulse run keeps ERR low at that width at tt and ss
       (the local build and ``make edff`` that the README's Run times section names). The edff_window case stays on ``plan:edff:clk_low_pulse``.
   * - S3
     - medium
     - The 10 % push-out points are not where ERR starts and stops. Data a little
       after the setup point is still captured by the main flip-flop, only later,
       so ERR stays low or glitches and the just-inside case fails a working cell.
       Data a little after the shadow latch's hold point can still reach the latch,
       so ERR rises falsely on a path that meets the Liberty hold.
     - The window is the span of arrivals for which ERR is certain, found from ERR
       itself at each edge. The hold of D is the last arrival that can disturb ERR.
       The edge cases of edff_window are placed from these points, and Td is sized
       for clock-to-M at the opening edge so defined.
     - The hold of D in Liberty is the last arrival after the edge that can still
       raise ERR, found by bisection to 1 ps on the 3 by 3 grid (unit tests of the
       search in tests/test_char_edff.py). t_open, t_close and the edge cases come
       with edff_window, on ``plan:edff:window_edges``.
   * - S4
     - medium
     - A late value is lost in a pipeline. The plan says that the next rising edge
       corrects it, which holds only while D keeps the late value for another cycle.
       When the upstream stage moves on, the main flip-flop samples the next value,
       Q never shows the late one, and ERR is low in the next cycle.
     - The plan and the datasheet state that a late value is lost unless the system
       holds or replays D, and that ERR marks the cycle to replay. edff_window gains
       a next-cycle case in which D differs from the late value.
     - The datasheet of rs_edff_1 states that the late value is lost unless D is
       held for one more cycle or replayed. The next-cycle cases come with
       edff_window, on ``plan:edff:late_value``.
   * - T1
     - high
     - At ss with Td 650 ps and a minimum high width of Td plus the latch setup
       (720 ps), an error at 570 ps reaches the ERR latch about 130 ps after EN
       closes, so ERR stays 0 with Q wrong. signoff's arcs check then finds Q
       undisturbed 30 % short of the width and calls the limit too generous.
     - The high width covers the closing edge plus the shadow's D to S delay, the
       comparator and the ERR latch's setup: it is 1.1 times the shortest high
       phase after which an error arriving just inside the hold is latched whole
       (ERR within 10 % of VDD), and the characteriser fails where 70 % of it still
       disturbs ERR.
     - The high pulse run of benches/edff_runs.py at ss latched the error at the
       Liberty width and lost it 30 % shorter (the local build and ``make edff`` that the README's Run times section names). signoff does not simulate
       the constraints of rs_edff_1, because it reads no Liberty function for a
       cell with an output that has none.
   * - T2
     - high
     - No function sequence raises ERR, so signoff leaves the CLK to ERR arc
       unreached. An arc measured from CLKD (120 ps instead of 570 ps) would pass.
     - The characteriser measures CLK to ERR from the 50 % point of CLK, on an
       in-window error and its clearing in the next cycle.
     - The CLK to ERR run of benches/edff_runs.py compares the table at one point
       with a plain transient read by .meas, within 5 % or 2 ps, at tt and ss
       (the local build and ``make edff`` that the README's Run times section names), and tests/test_char_edff_ngspice.py does so on the draft netlist.
   * - T3
     - medium
     - Under shadow_on_main_clock there is no ERR = 1 point, so bisection has no
       bracket. A bench that exits non-zero is a crash, and a crash is no catch.
     - A scan in 5 ps steps before the bisection, and a window width of 0 with exit
       0 where no ERR is captured.
     - Not built. The search and its unit tests come with edff_window (next issue),
       on ``plan:bench:edff_window``.

Router capacity
---------------

These cases came from routing ordinary recipes (each nfet beside the pfet on the
same gate, diffusion shared where the netlist allows) of three-input gates, a
transmission-gate mux and latch, a majority gate and the three XOR arrangements of
the study. C1 and C2 were reproduced with the router as it stood, which routed none
of the ten cells. C3 to C5 were not reproduced before the fix and are given as
reported. The router suite of the README routes these cells in every CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - A gate between two gates of other nets had no contact. Contacts lived only
       on heads in the contact columns, where the pad comes within 0.03 um of the
       next gate's poly, so every three-input NAND, NOR, AOI21, OAI21 and majority
       gate left nets unrouted.
     - Poly contacts sit on the gate column itself, with a pad 0.33 um long across
       it that keeps 0.24 um to both neighbouring gates, at y = 1.225 um for n gates
       and 1.71 um for p gates. Heads stay as a second choice. Inner series nodes
       that touch nothing else have no diffusion contact.
     - The router test that gives the middle gate of a three-input chain its own
       contact, and the suite rows of rt_nand3, rt_nor3, rt_aoi21, rt_oai21 and
       rt_maj3.
   * - C2
     - high
     - Crossed gates (a column whose n and p gates belong to different nets, next to
       one with the two nets the other way round) could not connect, so no
       transmission-gate mux or latch routed.
     - The two contact heights lie 0.485 um apart, which holds both pads of a split
       column and the poly spacing between them. Horizontal poly joins neighbouring
       gates of one net, and met1 and mcon stand on every column.
     - The router test that routes a crossed pair of gates, and the suite rows of
       rt_mux2, rt_latch and rt_xor_tg8. Two split columns side by side still
       cannot both take their contacts on their own columns; the recipes of those
       cells leave a site between them.
   * - C3
     - medium
     - A missed input stopped ``rift cell`` in the LEF writer with "port X has no
       pin shapes" before any report, and left a partial GDS in build/gds. A net
       could be listed twice on the miss list.
     - A missed net stops the cell before any view is written. ``rift cell CELL
       --show-router`` prints the report, ending in "routed N of M nets" and the
       miss list, and exits 1. Each missed net is listed once.
     - The CLI tests of a cell whose input cannot be routed.
   * - C4
     - medium
     - Routes changed with PYTHONHASHSEED, and a flip-flop-like cell routed under
       one seed and stopped under another.
     - Every set that feeds a choice is iterated in a fixed order, and the
       negotiation's restarts use fixed seeds.
     - The test that writes the GDS of one cell under two hash seeds and compares
       the bytes.
   * - C5
     - medium
     - Two neighbouring gates of one net routed with an empty miss list and failed
       poly.2 at the contact between them, because shapes of one net were never
       judged against each other.
     - Shapes of one net that come closer than their spacing without touching need
       a bridge that fills the gap without a notch, and every finished net is
       checked once more on its merged shapes.
     - The router tests that refuse same-net poly closer than poly.2 and that find
       notches and corner gaps in merged shapes.

XOR study
---------

These cases came up while the study was built. X1 was reproduced with the placer as
it stood. X2 was seen by running the ratio deck of commit 3a4dec7 once more, on the
development machine, with the transient's largest step at 5 ps.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1
     - high
     - cmos12 at the study's sizes has its nfet stacks at 0.84 um and its pfet stacks
       at 2.46 um, so each device folds into two or three fingers. The placer keeps
       a device's fingers together, which ends both sides of a folded device on the
       same net, so the two devices of a stack could not share diffusion in any
       order and placement stopped with "share no net".
     - The study folds a series stack into parallel stacks, each with an inner node
       of its own that needs no contact, and writes every finger as a device of its
       own, so the recipe can interleave them.
     - The sizing test on cmos12, the study's drawing of xs_cmos12 in every CI run
       (17 sites, no miss), and lvs of rs_xor2_1.
   * - X2
     - medium
     - The ratio lies between two sweep points. With the transient's largest step
       at 5 ps instead of 1 ps, rise and fall are closest at a pfet of 1.24 um
       instead of 1.23 um (0.18 ps apart against 0.33 ps).
     - The sweep keeps its 1 ps step, and the report prints every sweep point, so
       a move of the chosen point shows.
     - [[rebuilt]] on doc/xor_study.md. The study fails when cells/rs_xor2_1.spice
       is no longer the winner at the sizes measured.
   * - X3
     - medium
     - tg8 connects its output to input A through a transmission gate. Its delay
       then depends on the strength of whatever drives A, and part of its energy
       is drawn through the input drivers.
     - The study walks the channels of each sized netlist from the output and
       records the inputs it reaches. An arrangement whose output reaches an input
       is listed with that reason and not ranked.
     - The unit tests of the channel walk on all three arrangements and of the
       ranking's exclusions.
   * - X4
     - low
     - The datasheet printed widths to 10 nm, so a 0.615 um finger of rs_xor2_1
       read as 0.61 um.
     - Widths are printed to 1 nm.
     - The datasheet test with a 0.615 um device.

Characterisation tests
----------------------

A mutation draw over the project's own code (seed 20261220, 14 mutants, each planted
alone in a copy, followed by the unit tests, the build and ``signoff run``) caught 13
of them. The three cases below are the gaps it showed in the unit tests. Planted
again as the patches of their faults, the four mutants passed every unit test on the
code before the fix (the ngspice test left out, since the slew mutant runs it into
its time-out), and each fails the unit tests named below after it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - With the input charge multiplied by VDD instead of divided, for the rise or
       the fall capacitance, every unit test passed and the capacitance of A went
       from 2.42 fF to 7.85 fF. The tests compared femtofarads with
       ``pytest.approx``, whose absolute floor of 1e-12 passes any capacitance or
       energy, even when ``rel=`` is given. The energy, leakage, ramp and ngspice
       delay tests had the same form.
     - Every figure is compared through ``close()`` in tests/figures.py, which
       takes a stated tolerance only and refuses one that passes half, double or
       the negative of the figure. Each test of a measured figure holds a case just
       past its tolerance, and the ngspice test compares the capacitances and the
       rise energy of its point as well.
     - The faults rise_capacitance_times_vdd and fall_capacitance_times_vdd, and
       the unit test that fails on any other comparison by tolerance in tests/.
   * - T2
     - high
     - With each slew of the plan divided by 1e-9 instead of multiplied, every fast
       test passed, and one ngspice test ran a ramp of 1.7e7 s until its 1200 s
       time-out, with 4.3 GB in use.
     - The deck writer checks the slew, ramp, load and stop time of every point,
       and the samples it takes at its largest step, against bounds stated once,
       before the job's deck is written. Every deck is written before the first job
       runs. The time-out stays as a watchdog that fails the job.
     - The fault slew_over_nanosecond, and the plan tests of each bound just inside
       and just past.
   * - T3
     - low
     - With the terminals of a net sorted by their node sets instead of their
       columns, nothing changed for the cells of the time, because none had an
       n-side terminal right of its p-side twin on one net, and no test pinned the
       order.
     - The sort moved into ``Router.terminal_sets``, which returns the terminals
       left to right, then the rail, then the pins.
     - The fault terminal_order_by_nodes, and the router tests on rt_oai21, whose
       output has its n-side terminal right of the p-side one, and on rt_latch,
       each with the terminals given in both orders.
   * - T4
     - medium
     - The leakage of rs_xor2_1 counted the supplies alone. Its inputs reach the
       diffusion of pass devices, so an input held high feeds the cell from its
       driver, and signoff's arcs check, which counts every source, gave 679.1 pW
       where the Liberty file said 344.1 pW (dpl10 at the dissertation's sizes,
       state !A&B at tt, in the .ci/run of 2d08019). The check passed it.
     - The leakage deck adds the power of every input held high to that of the
       supplies.
     - tests/test_char_deck.py, on the leakage deck of a two-input cell; the arcs
       check now gives the same figure as the Liberty file at a gmin of 1e-15 in
       every state it judges.
   * - T5
     - high
     - In a local run, a 1.5 ns clock and 0.5 fF left rs_edff_1's transitions up
       to 4.5 ps too long.
     - Steps at most a 25th of the output edge, not 100 ps.
     - ``make edff`` transitions run, fault edff_step_from_input_ramp.

Review of the plan's changes
----------------------------

A third review read the plan's changes for split gate columns, the router suite, the
library XOR and the build flow against the README and the built views. U1 and U5 are
those of the template and the router suite, U2 to U4 those of rs_xor2_1 at library
size.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - high
     - rs_xor2_1 at library size, with 0.65 um nfets and 1 um pfets in every series
       position: both fingers fill their bands, so the contact heights stay 0.485 um
       apart, under the 0.54 um that two pads long along the column and the poly
       spacing need, and the four split columns of cmos12 cannot be contacted. The
       suite's rt_xor_cmos12 used 0.52 um nfets, so its pass would not have proven
       the library cell.
     - Each gate column takes its contact heights from the diffusion drawn around
       it, and npc follows them a gate column at a time. A split column beside
       another takes both contacts on its own column, with pads long along it in
       poly and li1, when its fingers and those sharing their diffusion are at most
       0.625 um (n) and 0.965 um (p). Those widths leave 0.545 um between the
       heights and keep one licon on each n diffusion contact beside it and two on
       each p one, whose li1 then stays clear of the pads. The suite's XOR cells take
       these widths for their series and pass devices.
     - tests/test_contacts.py: two split columns side by side at those widths take
       all four contacts, a finger 5 nm wider on either side is refused, full fingers
       take y = 1.225 and 1.71 um, and a narrower finger takes the rule's height with
       its wide neighbour on either side. The router suite at library sizes, in
       which rt_xor_cmos12 still misses at 7 sites and keeps its row in
       signoff/pending.
   * - U2
     - high
     - Once rs_xor2_1 is resized for the library, the study's check, which compares it
       device by device with the winner as the study sizes it, stops the study. A
       library row labelled cmos12 would overwrite the study's row, and one labelled
       otherwise would be ranked with the study's arrangements.
     - The study draws every arrangement at two sizings, the dissertation's (xs_*
       cells) and the library's (xl_* cells), and ranks each sizing apart. Each row
       of the CSV names its sizing. rs_xor2_1 is compared with the winner at the
       library sizing.
     - tests/test_study.py: the library check passes on cells/rs_xor2_1.spice and
       names the difference on copies with XN6 removed, with A and B swapped on XN6,
       and with XP7 5 nm narrower, and the dissertation's dpl10 is not taken for it.
       A full study run ends with the check in CI.
   * - U3
     - high
     - cmos12 led dpl10 by 6 % at the dissertation's sizes, and library sizing
       shrinks cmos12's pull-up stacks most, so the cell that ships might not be the
       winner at its own size.
     - Both sizings are ranked by the same rule, and rs_xor2_1 takes the winner at
       the library sizing, whichever it is. In the .ci/run of 50e5fb3 dpl10 won
       both (55,770 against 67,166 ps*fJ for cmos12 at the library sizing).
     - Both rankings in doc/xor_study.md, recomputed from the CSV. tests/test_study_report.py
       ranks unequal products at each sizing with the rows in both orders.
   * - U4
     - medium
     - Unate-split timing groups without conditions: the Verilog model would hold
       both ``(A +=> X)`` and ``(A -=> X)``, and iverilog would use one side state's
       delay for both.
     - Each group of rs_xor2_1 carries its side state as ``when`` and ``sdf_cond``,
       and the specify block uses ``if (!B)`` and ``if (B)`` paths, each with its
       own group's delays.
     - An iverilog run of the specify block in the unit tests, and signoff's liberty
       and arcs checks at tt and ss.
   * - U5
     - medium
     - A ban on empty sites removes the only remedy that routed rt_mux2, rt_latch
       and rt_xor_tg8, and leaves a flop that misses with nothing but a template
       change.
     - An empty site, a gate column with no finger in either row, is the last
       resort. ``rift suite`` counts them for every cell, they count against the hs
       width, and a cell that keeps one needs a row in signoff/pending that says
       so. A recipe may break one row's diffusion under a finger of the other row,
       which is not an empty site.
     - The suite table's empty sites column, and the suite tests of the count and of
       a row that leaves the empty site out. rt_mux2, rt_latch and rt_xor_tg8 route
       with no empty site.


Review of the plan's changes after two trial blocks
---------------------------------------------------

A fourth review read the plan's changes after two trial blocks in OpenROAD and a
side-by-side run of the flip-flops against the kit's dfxtp_1. Its V1, V3 and V4 are
those of the tap placement and the block, and stand with that work.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V2
     - high
     - With D through an input inverter, D to DN to M to MB to S to Q gives
       Q = !D. The kit's fix, Q from SB so that S holds Q, broke the characteriser,
       which fixed the node holding !Q as ``s`` and started each run with
       ``.ic v(xdut.s)``: the reference run would never see Q rise.
     - Q is driven by an inverter from SB in rs_dff_1 and rs_edff_1. Each flop's
       recipe names its stored node and that node's sense (``stored = ("S", "Q")``),
       and the characteriser and benches/edff_runs.py read them from there. Every
       transient opens with a full clock cycle that clocks the stored value in.
     - tests/test_char_stored_ngspice.py starts a run at each stored value on a
       stand-in (the extraction of rs_dff_1 before the change, where S holds !Q)
       and on rs_dff_1's extracted netlist and checks Q before the first edge; a
       sense given the wrong way round starts Q at the other value.
       tests/test_char_stored.py fails a recipe whose node is no net of the
       schematic and a netlist that lacks it, naming the node. The R4 run of
       ``make edff`` at tt and ss.

A new user's run
----------------

These cases were met by trying the project as a new user would, from a fresh clone
with an empty HOME. The three gaps of the unit tests (N6) were found by changing one
line of the code at a time in a copy and running the unit tests.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - high
     - ``rift --build DIR build`` drew into DIR but extracted and characterised the
       layouts under ./build, because signoff/rift.toml named build/gds and the
       extraction wrote to build/extracted. An older layout under ./build was
       characterised without a word. ``rift suite`` read its report from
       build/signoff/router_suite whatever ``--build`` said.
     - The build flow moved into rift/flow.py. signoff/rift.toml and its limits
       name their built files through the variable ``build``. Every signoff call
       of the flow passes ``-D build=DIR``, ``--to DIR/extracted`` and
       ``--out DIR/signoff/...``, and the suite and the study write their own
       configurations under DIR.
     - tests/test_flow.py builds rs_inv_1 at tt in a copy of the project with a
       stale file in place of its layout under ./build. The build succeeds from
       DIR and ./build holds only the stale file afterwards. The suite test with
       signoff stood in by a script reads its report from DIR.
   * - N2
     - high
     - SIGINT to ``rift build`` during characterisation left the process and its
       pool running, and new ngspice jobs started 23 s after the signal before it
       ended with a traceback.
     - ngspice jobs run from a thread pool, each in a session of its own. On SIGINT
       or SIGTERM the jobs not started are cancelled, each running job's process
       group is ended, and the command prints one line and exits 130 or 143. Process
       pools of the study and the suite are ended the same way.
     - The interrupt test of tests/test_flow.py, for both signals: no ngspice child
       is left or started after the signal, the exit code and the single line are
       as stated, and the files finished before the signal, an earlier run's result
       among them, are unchanged.
   * - N3
     - medium
     - rift/char, rift/cli, rift/study and rift/suite imported each other in a
       circle, through imports inside functions.
     - cli.py parses the command line and calls rift/flow.py. char holds
       characterisation alone, and writes no view.
     - The import graph test of tests/test_flow.py reads every import with ``ast``
       and fails on an import of rift.cli outside it or on a circle.
   * - N4
     - medium
     - A netlist written by OpenROAD after tapcell did not compile in iverilog, and
       OpenSTA linked rs_tap_1 as a black box.
     - rs_tap_1 has a Verilog model of its supplies alone, as the kit's tap cell
       has, and a Liberty cell with its area and supplies, marked dont_use and
       dont_touch.
     - tests/test_tap_model.py compiles and runs a tapped netlist with and without
       power pins, and links it in OpenSTA at both corners with no warning.
   * - N5
     - low
     - A rule value off by a unit (met1 pitch 0.37e3) stopped the generator with
       "inverted rectangle".
     - The rule loader holds a range for every length rule and names the rule, its
       value and the range.
     - tests/test_rules.py, with the met1 pitch 1000 times too large and values
       just past and just inside each end of twelve ranges.
   * - N6
     - medium
     - A timing deck could hold its side inputs at 1 V instead of VDD, the leakage
       deck could lose its title line or put its circuit inside ``.control``, and
       ``rift suite`` could write its summary above its table, with every unit test
       passing.
     - Unit tests of the deck's structure and of a whole suite run.
     - tests/test_char_deck.py and tests/test_suite.py, and the faults
       held_input_at_one_volt, leakage_title_dropped, leakage_circuit_in_control and
       suite_summary_above_table.
   * - N7
     - medium
     - At ss, 1.60 V and 25 C, rs_edff_1 fails the ss file's least CLK pulse widths
       and hold of D. No document limited each file to its own corner.
     - Datasheets and README say so.
     - Documents only, not simulated.
