Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the
specification and the plan and tried to break it with worked cases. Each finding
below gives the failing case, how bad it was, what the design does about it, and
the bench or run that now covers it. Where that bench does not exist yet, the row
says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Trimming G with the current through a fixed degeneration resistor moved the
       degeneration factor with the code (1.6 to 3.0). At ff_cold the tail fell
       below the signal peak and THD reached about -25 dB; at ss_hot tails and
       loads left saturation.
     - blocks THD, threatens ripple
     - Each OTA is five groups of 17, 1, 2, 4 and 8 unit slices. The trim switches
       whole groups through their tail and load lines, so density, overdrive and
       degeneration do not move with the code. The weighted OTAs follow the trim.
     - ``thd`` at every corner at the best code. The operating-point table at
       codes 0, 7 and 15 is not written yet (pending).
   * - 2
     - A 15 uA negr gave 2.5 to 25 times the node conductance, a right-half-plane
       pole on every node; an open-loop bias small enough drifts 1.3 to 1.8 times
       over temperature.
     - blocks ripple and the negr row
     - Negr current tracks the trim and sits near 0.85 of the output conductance
       at typical. The measured native gain of a 1 um LVT pair is about 95, not
       250, so the window is narrower than planned (see the notes).
     - ``negr`` prints the ratio on nodes 1 and 2 and the node-2 offset at every
       corner. A latch transient at ss_cold is not written yet.
   * - 3
     - Loss phase is 1/(A tau), so a gain of 300 costs node 2 5.8 mrad; the
       plan's allowances added to 1.0 to 1.55 dB.
     - blocks ripple
     - Budget held on the signed net phase of each integrator. Capacitors are
       calibrated from the extracted effective tau of each node, the node-1 self
       feedback is trimmed 2% short of G, and the OTA is neutralized.
     - ``ac`` at every corner; ``python3 -m panflf.integrators`` on an AC run
       gives each node's tau and net phase.
   * - 4
     - The parasitic budget counted one port per node; node 1 has eleven.
     - blocks ripple at trimmed corners
     - Each node's drawn capacitor is its target less its measured parasitic, so
       the five taus agree within 0.02% at typical. Matching kind by kind needs
       the drawn cell (pending).
     - ``ac`` at each corner's best code.
   * - 5
     - The node-1 common-mode loop drove twelve load gates through 1 MOhm sense
       resistors; phase margin +17 to -24 deg.
     - blocks cmfb stability
     - Followers drive bypassed sense resistors, the loop steers a separate
       share of the load current (4.8 slices of the base group), and the fixed
       loads come from a replica line.
     - ``cmfb`` at every corner: loop gain of nodes 1, 2 and the output from a
       voltage and a current injection at each break, and a common-mode step.
   * - 6
     - Series test-mode switches at integrator 4 cannot conduct at ss_cold and
       1.7 V; at 100 um they lag 27 mrad.
     - blocks ripple at ss_cold
     - Integrator 4 has a second input OTA cross-wired from node 5; the test pin
       steers lines only.
     - ``ac`` at ss_cold; ``testmode``.
   * - 7
     - The test oscillator had no defined start and no amplitude limit.
     - misses the test-mode row
     - A kick at test entry and a boost pair that saturates first.
     - ``testmode`` (stretch row) at every corner.
   * - 8
     - G = 300 uS from 200 uA at degeneration 2 gave about -36 dB at typical.
     - blocks THD
     - Slices at about 4.8 uA a side with a degeneration factor near 2.5.
     - ``thd`` at every corner; ``power``.
   * - 9
     - An input common mode of 0.9 V starves the input pair's tails at ss_cold.
     - degrades margin
     - Input common mode 1.0 V within 50 mV; tails sized with 0.12 V vdsat.
     - Not covered yet: a 0.95 V common-mode run at ss_cold is pending.
   * - 10
     - Benches at the nominal code never see the trimmed extremes.
     - hides faults
     - Every filter-row bench searches its corner's best code and prints it.
     - ``ac``, ``noise``, ``thd``, ``psrr``, ``trim``.
   * - 11
     - The lock seemed to have no home for the drawn cell and the counter's flow.
     - none
     - Not adopted. The drawn cell gets a configuration of kind analog when it
       lands; the counter's bench and flow are command benches.
     - Pending until the cell and the counter exist.
   * - 12
     - A gain-setting loop is ruled by its replica offset; the G loop's replica
       has the same fault at about 4% of G.
     - blocks supply rejection and ripple under mismatch
     - No gain loop. The G loop's replica is eight slices at about 150 mV.
     - ``psrr`` over 20 mismatch samples; ``bias``.
   * - 13
     - Sense resistors on the integrator nodes act as distributed lines at 10 MHz.
     - blocks ripple on silicon
     - Source followers isolate every sense resistor from the node.
     - ``cmfb`` with the followers in place.
   * - 14
     - Test mode steered only the tails; node 4's loads and negr stayed on.
     - blocks every filter row
     - Each node-4 OTA's tail and load lines and its negr line are switched
       together. The inactive OTA's common-mode share stays on its node's line,
       which is harmless because both shares are steered by one loop.
     - ``function`` and ``testmode``.
   * - 15
     - Dummy ports matched total capacitance but not its kind.
     - degrades ripple at ff_cold
     - Not done in the schematic; kind-by-kind matching belongs to the drawn cell.
     - Pending with the layout.
   * - 16
     - At 0.2 V on node 4 the OTAs compress 2.4% and the test count errs 2.3%.
     - misses the test-mode row
     - The boost pair holds node 4 near 70 mV peak.
     - ``testmode`` prints the node-4 amplitude.

A second review of the plan added one case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 17
     - A full-scale burst at cutoff drives node 2 towards 15.9 times the input;
       if compression lowers the node-2 feedback gain by 6.4%, poles reach the
       imaginary axis and the filter could keep oscillating with no input.
     - could block every row after an overload
     - The case held: at typical the output kept 650 mVpp after the burst. Every
       integrator node now has a soft differential clamp with its knee near
       0.4 V, and the residual is under 1 uV.
     - ``overload`` at every corner, the project's own row ``overload_recovery``.

The review of the first transistor cut simulated the landed circuit and worked a
pass on the revised plan by hand. Its cases, with what the second cut does:

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 18
     - Output noise 218 uV at ss_hot against 200 uV. The split tails carried 40%
       of the noise power and the short loads 25%.
     - misses the noise row
     - The tail enters at the centre of the degeneration, so its noise is
       common-mode, and the loads run at L 1 with a resistor in each source.
       The noise bench reads 142.9 uV at ss_hot against the 180 uV target.
     - ``noise`` at ss_hot.
   * - 19
     - Native node gain 95 put the negr ratio at 0.92 at ff_cold, and 3 of 16
       mismatch samples reached 1.0. The old bench held its OTA open loop, so
       offset inflated g_out.
     - breaks the negr row under mismatch
     - An NMOS cascode on each pair drain, its gate from a replica of the pair's
       sources, raises the native gain to 316 to 493 over the corners (slice bench), still under the plan's 500 at ss_hot. The negr now runs at a low
       ratio, with its tail, diode and mirror long and in strong inversion. The
       bench reads codes 0, 7 and 15 on nodes 1, 2 and 4 (node 4 in both modes)
       with each node's offset servoed to zero. The ratio reads 0.34 to 0.66 over the corners.
     - ``negr`` at every corner; the project row ``negr_mismatch`` (16 samples at
       ff_cold); ``negr_latch``.
   * - 20
     - ff transistors with high passives at -20 C and 1.9 V gave 1.01 dB, because
       node 1's parasitic share was twice the others'.
     - breaks the ripple row at an allowed crossing
     - Every node capacitor is a count of one 9.53 um MIM unit with a trim unit a side, so the MIM's edge term moves all five taus alike, and the taus agree within 0.15% at tt. Node 1 still carries about 20 points more device capacitance than the others (the PMOS cascode drains of its six OTAs), and the dummies that would match the shares kind by kind are not placed. The crossing ff_highrc_cold reads 1.06 dB and ss_lowrc_hot a 23.9 dB peak, both listed as missed.
     - ``make crossings`` (corner ``ff_highrc_cold``); doc/crossings.md.
   * - 21
     - At typical process the ripple rose from 0.63 dB at 1.8 V to 0.80 dB at
       1.7 V.
     - degrades ripple margin
     - The load cascodes are wider than their bias copy so the degenerated loads keep their headroom at 1.7 V, and the node capacitors and output weights are set for the least worst ripple over the corners. On the schematic (ac bench, commit aaa16cf) the ripple reads 0.68 to 0.95 dB from 1.7 to 1.9 V at tt, ss_cold and ff_cold and at ss_hot and 1.7 V; at ss_hot and 1.9 V the best-code search gives no value (listed).
     - The project row ``ripple_supply`` (1.7 and 1.9 V at every corner).
   * - 22
     - A burst of 800 mVpp at cutoff left ss_cold oscillating at about 150 mV.
     - the filter locks up after an overload
     - The clamp's knee now tracks the slices' linear range (case 29), and the
       bench drives twice full scale and reads the output 1 to 2 us after the
       burst. The residual reads 0.09 to 0.30 mV at tt, ss_hot and ff_cold.
     - The project row ``overload_recovery`` at every corner.
   * - 23
     - ss_hot needed code 15 and ff_cold code 1, with no room for G mismatch or
       drawn capacitance.
     - would miss the cutoff row after extraction
     - The base group is 16 slices (codes give 16 to 31) and R_D is re-centred.
       ss_hot keeps 4.5% of room at code 15 and ff_cold 4.4% at code 0 on the schematic.
     - ``trim`` and the project rows ``trim_room_top`` and ``trim_room_bottom``.
   * - 24
     - The best-code search read f3 on a 40-a-decade grid, 0.5% off.
     - degrades the cutoff row
     - The bisection compares the gain at the target with the 100 kHz gain, and
       the last two codes are read by linear interpolation on a 0.5% grid. No
       bench lets a measurement fail any more.
     - ``tests/test_bestcode.py`` checks the grid against the prototype's response
       (under 0.05% across the window).
   * - 25
     - The start-up bench settled each trace against its own final value.
     - hides a start-up fault
     - Every common-mode level must settle within 50 mV of vref and the 1 MHz
       gain within 0.05 dB of a final value that lies within 1 dB of unity.
       The load replica's tail sits at the slices' centre-node voltage and the common-mode loops are balanced, so every level settles within 10 mV of vref; the bench reads 3.0 us at tt and 3.4 us at ss_cold (commit aaa16cf, schematic).
     - ``startup`` at every corner; ``tests/test_measure.py``.
   * - 26
     - At gm/ID 11 the power would reach 7.8 to 8.3 mW.
     - breaks the power row
     - Pairs stay near gm/ID 13; the trim range carries the G spread. The power bench reads 7.55 mW at tt (commit aaa16cf), under the 8 mW row but 0.05 mW over the plan's 7.5 mW, after the common-mode loops' error tails went to their nominal current and the tail-line mirrors were doubled.
     - ``power`` at tt.
   * - 27
     - A cascode with its gate fixed leaves the input OTA 0.70 V short at ss_hot
       and 1.05 V input common mode.
     - breaks THD and headroom
     - The cascode gate comes from ip/casbias.sp, a pair replica on vref plus a
       threshold step (a regular diode up, an LVT follower down), so the pair's
       drain follows its sources. THD reads -38.5 dB at the worst corner (ss_cold) with the input common mode at 1.0 V.
     - The project row ``thd_input_cm`` (0.95 and 1.05 V at every corner);
       ``slice`` prints the margins.
   * - 28
     - A centre-fed tail drops I R / 2, which leaves it near 0.07 to 0.09 V at the
       slow corners with 0.95 V input common mode.
     - breaks the noise fix where noise is judged
     - Every OTA is centre-fed, the input OTA too, because a netlist switch between split and centre-fed tails made ngspice lose the kit's parameters. Each tail is two fingers of W 8 L 2, with every mirror of the tail lines doubled the same way, and the cascode line's mirror no longer runs in triode at 1.7 V, so every tail, cascode and load keeps at least 61 mV at ss_hot and ss_cold with both input common modes and full-scale peaks (slice bench, commit 989d840).
     - ``slice`` margins at ss_hot and ss_cold with ``--at vincm=0.95,1.05``.
   * - 29
     - A bare-threshold clamp's knee rises when cold while the slice's linear range
       falls, so no size works at both ss_cold and ss_hot.
     - breaks overload recovery or the ripple
     - Each clamp is a PMOS pair across the node whose gates sit a level shift
       I_f R_f under the opposite output. A replica loop in ip/clampbias.sp sets
       I_f so that the knee is V_K = I_K R_K, with I_K from the tail line and R_K
       of the degeneration's material, which is the slices' I / G_s. V_K reads
       262 mV at ss_cold, 325 mV at tt and 348 mV at ss_hot. Each clamp device
       leaks 5 to 10 nS at the quiescent point, under 0.0001 G against the 0.002 G
       budget.
     - ``overload_recovery``; ``ac`` at ss_hot.
   * - 30
     - At 85 C and 1.9 V NMOS cascodes sat up to 75 mV in triode.
     - breaks ripple at hot crossings
     - vcn takes a threshold step instead of an I R drop; node 1's drift stays listed.
     - ``slice``; signoff/ranges.toml.
   * - 31
     - Node 1's common-mode loop kept 37 to 45 deg; a voltage injection alone
       read it 23 deg high.
     - breaks cmfb stability
     - Half of node 1's mirror output passes a 2.7 MHz low-pass.
     - ``cmfb``, both injections, one break at a time.
