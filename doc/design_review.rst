Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no
simulation. A second reading of the plan and the specification added three cases (S1 to
S3). Each finding below names its failing case, where the fix lives and the test or run
that covers it. A run marked pending is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss_cold the CB device's Vbe is about 0.9 V, so a cascode base at a fixed
       fraction of vdd leaves the mid node 0.1 to 0.25 V low and the CE device
       saturates at full drive.
     - high
     - ``spice/cas_divider.spice`` sets the cascode base to (vdd + 2 Vbe)/2 with two
       diode-connected npn13G2 at the CB density (S2); ``spice/pa_stage.spice`` sizes
       each side's base bypass for a shared swing.
     - ``large`` prints ``mid_dc_v`` and ``vce_min_v`` at every corner; the project row
       ``vce_min`` holds the lowest Vce above the knee; ``divider_dc`` prints the
       mid-node error at every corner.
   * - R2
     - The first budget asked 84% of the stage, above the Class-F-1 ceiling, and PAE
       at ss_hot came to 16 to 19%.
     - high
     - Budget rebuilt from ss_hot; the stage (Nx = 10 a device) runs a load line near
       340 ohm differential through a 1.8:1 output transformer, and the input and
       interstage transformers are matched so that the stage is fully driven at ss_hot.
     - ``large`` prints ``pdc_mw`` split into stage, driver and bias, and the stage
       collector efficiency ``eff_col_pct``; rows ``pae`` and ``pout`` at ss_hot.
   * - R3
     - A lossless centre tap cannot give the 2f0 trajectory of the dissertation's
       section 2.2.1 at both band edges, so one edge gets V2 of the wrong sign.
     - high
     - xi runs upward with frequency; the common-mode resonance of ``xfmr_out``'s
       centre-tap path sits near 54 GHz.
     - ``boltburst.terminations`` fits xi from Y1 and from Y2 and flags a sign
       disagreement; ``tests/cases/r3_network.cir`` (bare L-C centre tap with a
       single-tuned fundamental) must be flagged; the ``terminations_ac`` bench runs it
       on the design; row ``pae_band``.
   * - R4
     - The 100 uA reference had nowhere to go in power-down, so ipd would read 100 uA.
     - high
     - ``bias_mirror`` opens iref with an sg13_hv switch at the foot of its input
       diode; the benches' reference (``tb/reference.inc``) is an sg13_hv PMOS output
       whose current stops when the pin opens, and is counted in ``pdc_mw`` and
       ``ipd_ua``.
     - ``powerdown`` at every corner at 85 C and 2.1 V; ``enable`` starts from the gated
       state; the planted fault ``reference_switch_closed`` ties the switch's gate to
       vdd and must fail ``powerdown``.
   * - R5
     - In a symmetric netlist Sdc and Scd vanish, so differential K can pass while the
       common mode is unstable.
     - medium
     - Project rows hold ``kcm_min`` and ``mucm_min`` above 1 at 10%, 50% and 100%
       main bias.
     - ``stability`` with ``bias_scale``; ``cm_ring`` injects a common-mode pulse at
       the collectors and prints its decay.
   * - R6
     - With vddl absent a latch-type shifter keeps its last state, so enables left high
       draw about 10 mA.
     - medium
     - Each shifter has a vdd-domain pull-down released only while vddl is present
       (``bias_mirror``, ``cas_divider``).
     - ``novddl`` drops vddl with every latch set and again with every latch cleared,
       in 10 and 100 ns, and prints ``ipd_novddl_ua`` (project row, 5 uA; open).
   * - R7
     - The model's settling part could not see the cascode-base voltage.
     - medium
     - The settling state will hold the bias-node voltages as well as the currents;
       ``cas_pre`` charges from a low-impedance copy of the target.
     - ``wake`` bench and the carrier-on ``enable`` run, pending with the model.
   * - R8
     - A 100 uA reference with one-finger replicas sets only 27% of the stage current.
     - medium
     - ``bias_mirror`` copies iref in an sg13_hv PMOS line (1x for the driver replica,
       4x for the stage replica), each replica at its device's density.
     - ``enable`` prints the stage and driver collector currents; ``mirror_dc`` prints
       each replica's current at every corner.
   * - R9
     - A 1 ps step pulls an 84 GHz resonance about 2% low; fine steps cost CPU time.
     - medium
     - Benches start the carrier from the operating point and print ``pdc_drift_pct``.
     - ``make timestep`` runs ``large`` at 1 ps and 0.35 ps and compares the figures;
       ``.ci/run`` prints each bench's CPU seconds.
   * - S1
     - At ss_cold a beta-helper emitter follower on the replica leaves less than
       0.3 V of compliance for the reference.
     - medium
     - ``bias_mirror`` takes iref into an sg13_hv NMOS diode and regulates the stage
       replica with a folded helper whose output is a PMOS, so the iref node sits
       near 1 V.
     - ``mirror_dc`` prints ``v_iref_headroom_v`` at every corner; the benches'
       reference holds its current only down to 0.3 V below vdd.
   * - S2
     - With one diode in the ladder's lower leg, Vcas follows only 5% of a Vbe change,
       and at ss_hot the upper HBT loses 15% of its headroom.
     - high
     - Two diode-connected npn13G2 in series with equal upper and lower resistance.
     - ``divider_dc`` prints the cascode-base and mid-node errors at every corner.
   * - S3
     - A re-enable after a short off time starts from charged bases, and a blind
       ``main_pre`` pulse overshoots.
     - medium
     - ``bias_mirror`` precharges the stage base to the replica's own voltage and
       pulls the bases down while ``main_en`` is low; ``pa_seq`` goes straight to the
       main step when tx_en rises during the cascode hold.
     - ``reenable`` runs the whole circuit with the sequencer and settles from the last
       rise of tx_en, 15 and 30 ns after a fall during the cascode hold and during the
       wake-up (project row ``settle_reenable``); ``mirror_dc`` prints ``resettle_ns``;
       the Icarus bench checks the rise during the hold.

Review of the first cut
-----------------------

The first cut's clean-clone sign-off run and its waveforms at the four corners gave six
more cases (D1 to D6), and a review of the revised plan by reading and hand calculation
with the kit's model cards gave five (E1 to E5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D5
     - A logic supply that falls over 100 ns left 6.19 uA flowing at ff_cold, and some
       runs stalled. The vddl detector tripped 15 to 45 mV below the point where the
       shifters' inputs let go of their latches, and the bench measured in a fixed
       window that a slow fall still overlapped.
     - medium
     - The detector's weak pull-down and two inverters trip at 0.77 to 0.94 V of vddl,
       above the shifters' hold at every process corner, supply and temperature. The
       bench measures each latch state 200 to 300 ns after vddl has gone.
     - ``novddl`` with falls of 10 ns, 100 ns and 1 us, at 85 C and 2.1 V
       (``powerdown_novddl``) and at each corner's own supply and temperature
       (``powerdown_novddl_corner``).
   * - D6
     - ``make`` on a fresh clone stopped in ``scripts/results_table.py``, which split the
       escaped pipes of the ``stability_mu`` row's description into cells.
     - medium
     - Cells are split as Markdown does, so an escaped pipe stays in its cell.
     - ``tests/test_results_table.py`` holds a row with escaped pipes and one with a bare
       pipe that must fail; ``make`` and ``make check`` are run on a fresh clone.
