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
     - The settling model carries all four bias-node voltages (both cascode bases
       included) as well as the currents; ``cas_pre`` charges from a low-impedance copy
       of the target.
     - ``wake`` bench (row ``model_settle``, every corner) and the carrier-on run
       ``make wake-check`` at tt and ss_cold, recorded in the README.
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
     - Carriers start from the operating point at 1 ps. Finer steps never settle with the
       kit's HBT epi charge (failure notes), so the carrier without it stands in.
     - ``halving`` rows at ss_hot and ff_cold; ``make epi-device``; ``.ci/run`` prints each
       bench's CPU seconds.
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
   * - D1
     - The chain's gain followed the corner: 7.5 dB small-signal at ss_hot against
       20.1 dB at ff_cold, expansion at ss_hot with 12.2 deg of AM-PM, and 7.9 dB of
       compression at ff_cold. The driver ran where re and its base current set its gain,
       behind rppd in three places of the drive path.
     - high
     - The driver runs class A at 0.4 mA per emitter with 40 ohm emitter resistors, fed
       from a shunt load of two 40 ohm arms through a step-down input transformer. The
       stage keeps a 25 ohm series base resistor, because every shunt or neutralised
       input tried gave 12 to 55 deg of AM-PM at ff_cold or lost stability.
     - ``ampm`` prints ``gain_small_db`` and ``amam_db`` at the four corners; ``large``
       prints ``pdc_driver_mw``, ``prf_driver_mw``, ``vce_drv_min_v`` and
       ``vce_drv_max_v``; rows ``ampm`` and ``ampm_mismatch``.
   * - D2
     - At ss_hot the stage missed Class-F-1 operation: V2/V1 of 0.03, V1/Vdc of 0.76 and
       40.7% collector efficiency.
     - high
     - Not reached. The retuned chain drives the stage to 4 dB of compression at ss_hot,
       but the current is still clipped almost symmetrically, so V2/V1 stays under 0.1
       there. More drive at ss_hot also grows the ff_cold overdrive.
     - The ``large`` post script prints ``v2_v1``, ``v1_vdc`` and ``i1_i0`` per collector
       next to xi at every corner and band; rows ``pae`` and ``pae_band``.
   * - D3
     - The CE devices saturated at ff_cold (lowest Vce 0.05 V).
     - high
     - The gain-chain fix cut the overdrive, which lifted the lowest Vce to 0.125 V.
       The project row stays open.
     - ``large`` at ff_cold; project row ``vce_min`` (pending, three attempts).
   * - D4
     - xi from Y1 fell across the band while xi from Y2 rose, so they disagreed in sign
       at two of three bands.
     - medium
     - The planned upward trajectory cost 4 to 9 points of PAE at 28 GHz at ss_hot
       (attempts 2 and 3). ``xfmr_out`` is instead tightly coupled with a series-tuned
       secondary and a centre-tap resonance near 62 GHz, so both terminations sit at
       negative xi in every band. The trajectory stays an open item.
     - ``terminations_ac`` at the four corners (row ``xi_sign``); attempts recorded in
       ``doc/failures.md``; ``xi_trajectory`` in ``signoff/pending``.
   * - D5
     - A logic supply that falls over 100 ns left 6.19 uA flowing at ff_cold, and some
       runs stalled. The vddl detector tripped 15 to 45 mV below the point where the
       shifters' inputs let go of their latches, and the bench measured in a fixed
       window that a slow fall still overlapped.
     - medium
     - The detector's weak pull-down and two inverters trip at 0.77 to 0.94 V of vddl,
       above the shifters' hold at every process corner, supply and temperature, and
       their nets carry wire loads. The bench measures each latch state 200 to 300 ns
       after vddl has gone.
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
   * - E1
     - A class-A driver behind a stiff cascode-base bypass cannot deliver its output
       inside its budget at ss_hot.
     - high
     - The driver is current-limited by its load from ``xfmr_mid``, not swing-limited
       (its lowest Vce stays near 0.6 V), so a smaller driver bypass changed nothing. The
       budget carries the driver's 7.6 mW at ss_hot.
     - ``large`` prints the driver's DC, its output power and its lowest and highest
       Vce at every corner; row ``pae`` at ss_hot.
   * - E2
     - A plain series load passes a sign check from B/G while it loses power.
     - high
     - xi is fitted against a fixed Gopt (135 ohm a collector) and G1/Gopt is printed
       and bounded.
     - ``tests/cases/series_load.cir`` must read G1/Gopt of 0.57; project row
       ``g1_ratio`` holds G1/Gopt at 0.8 or more.
   * - E3
     - The cost of an xi span left out the collector's own rising susceptance.
     - high
     - Spans of 0 and +-0.3 were tried and cost the 28 GHz PAE row, so no span of the
       planned trajectory is taken.
     - ``large`` at ss_hot at 24, 28 and 30 GHz for each span, recorded in
       ``doc/failures.md``.
   * - E4
     - fT moves by a factor of 1.58 or more between ss_hot and ff_cold, so degeneration
       cannot hold the gain within 4 dB over the corners.
     - high
     - The aim is a spread of 8 dB or less. Each stage's input is set by a resistance
       (the driver's shunt arms, the stage's series resistor) and ff_cold is judged by
       its AM-PM and its lowest Vce.
     - ``ampm`` prints ``gain_small_db`` at the four corners; ``large`` prints
       ``vce_min_v`` at ff_cold.
   * - E5
     - Unextracted return inductance moves the common-mode resonance and can reverse
       xi from Y2.
     - medium
     - The return inductance of the drawn stage is estimated from its straps (3.3 pH,
       ``layout/return_inductance.py``) and carried in ``xfmr_out``'s centre-tap path.
       The tank's own inductance is 127 pH a side.
     - ``terminations_ac`` at 0.5, 1 and 1.5 times the estimate (row ``xi_sign``).

Review of the built specification
---------------------------------

The landed design was read again as at a design review, from a clean-clone sign-off run and
its collector records, S-parameters and extraction, which gave eleven cases (F1 to F11). A
review of the plan's revision that answered them, by reading and hand calculation with the
npn13G2 model card, gave five more (G1 to G5). The figures below are from ``signoff sim``
runs of commit 2ace2f7 at the four corners, with the stage drawn at the axis and extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - At ss_hot the stage ran class AB: I2/I1 0.06, V2/V1 0.05, V1/Vdc 0.78 and 40.5%
       collector efficiency, so PAE cleared its row by 0.9 points.
     - high
     - Partly reached. The output transformer was retuned (primary halves 345 pH,
       secondary 560 pH, load line 173 ohm a collector). At ss_hot, 28 GHz, V1/Vdc is
       0.83, V2/V1 0.10 in phase, I2/I1 0.12 and PAE 20.8%, short of the aims of 0.9,
       0.25, 48% and 23%. The class-AB current there carries too little 2f0 current for an
       inductive centre tap to build the half-sine.
     - ``large`` post prints ``v1_vdc``, ``v2_v1``, ``v2_phase_deg``,
       ``v2_v1_in_phase``, ``i1_i0`` and ``i2_i1`` at every corner and band; rows ``pae``
       and ``pae_band``; attempts in ``doc/failures.md``.
   * - F2
     - The large-signal terminations disagreed in sign at 24 GHz at every corner, and the
       row ``xi_sign`` read only the AC route, which grounded the stage bases with ideal
       capacitors.
     - high
     - The large-signal sign check is a project row. The AC route measures the passive
       network alone, with the main bias off and nothing ideal at the bases, and agrees
       with ``large`` in sign at every band at tt. Both rows stay open at 24 GHz, where
       the fundamental is inductive (three attempts).
     - ``xi_sign_large`` (``large`` at 28 GHz) and ``xi_sign_large_edges`` (24 and
       30 GHz) at every corner, and ``xi_sign`` (``terminations_ac``); the last two are in
       ``signoff/pending``.
   * - F3
     - The drawn stage broke the kit's current-density limits at ff_cold and full drive
       (worst item 9.9 times its limit, the Metal1 collector strip), and a Via1 row cut to
       four cuts passed DRC and LVS.
     - high
     - The stage is redrawn with the devices at the axis, a 45-cut Via1 row and a Metal2
       sheet along each collector strip and pins sized for their current. A short check of
       our own reads the drawn widths and via counts from the GDS against the average
       currents of a full-drive run at the corner. The worst item is 0.69 of its limit.
     - ``current_density`` row of ``signoff/pa_stage.toml`` at every corner; planted
       fault ``stage_collector_via_row_cut`` caught by it.
   * - F4
     - The loop and lead inductance of the drawn stage were not in the netlist, and the
       3.3 pH estimate dropped half the loop and every mutual.
     - high
     - The collectors land at the primary's terminals. Leads (4.2 pH each, k 0.13,
       1.1 ohm) and the common-mode loop (8.9 pH, of which ``l_ret`` carries 6.6 pH)
       are estimated with partial self and mutual inductances and carried in ``pa_top``
       and ``xfmr_out``. The 11 pH between the CE emitters is not carried, because the
       stage's ground is one net; its effect on the schematic is 0.3 points of PAE.
     - ``tests/test_return_inductance.py``; ``terminations_ac`` at 0.5, 1 and 2 times the
       estimate (row ``xi_sign``); ``large`` at 0.5 and 2 times, recorded in the README.
   * - F5
     - At ff_cold and full drive the CE devices peaked near 3.9 mA per Nx and the CB
       devices reached 2.87 V, outside the model's 3 mA per Nx and 0.4 to 2.0 V.
     - medium
     - Not reached. The CE peak is 3.44 mA per Nx and the CB Vce 2.99 V. The driver is
       current-limited at every corner, and a second device per position lost its names in
       the extraction.
     - ``large`` prints ``ic_peak_ma_per_nx`` for every HBT; ``hbt_current_validity`` in
       ``signoff/pending``.
   * - F6
     - The least mu measured a lossless output at 1 GHz, because every bench held vdd and
       ground ideal.
     - medium
     - ``stability`` feeds vdd and vss through a rail and pad model (110 pH and 0.09 ohm
       each), so the drawn decoupling holds the supply, and prints the least mu from 20 to
       32 GHz beside the 1 to 90 GHz figure.
     - ``stability`` at every corner and bias scale (``mu_inband_min``); a record that does
       not span 1 to 90 GHz fails (``tests/test_stability.py``).
   * - F7
     - ``g1_ratio`` was judged with ideal capacitors at the stage bases.
     - medium
     - With F2, ``g1_ratio`` reads the passive network. Least G1/Gopt is 0.89 at ff_cold.
     - ``terminations_ac`` (row ``g1_ratio``).
   * - F8
     - ``bias_loop`` loaded the mirror with stand-in devices and resistors, and the block
       benches ran in no row.
     - medium
     - The loop is broken inside ``pa_top`` (two ports that every other deck ties together)
       on the real driver and stage. ``mirror_dc`` and ``divider_dc`` have rows.
     - ``bias_loop`` at every corner; rows ``mirror_headroom``, ``mirror_powerdown``,
       ``divider_mid`` and ``divider_powerdown``.
   * - F9
     - ``settle`` took the pin and the devices from the record's header, and ``stability``
       judged whatever band its file held.
     - medium
     - ``settle`` reads ``v(tx_en)`` and each of the eight devices by name and fails on a
       missing or unknown vector. ``stability`` refuses a sweep that does not span 1 to
       90 GHz.
     - ``tests/test_settle.py`` (moved pin column, missing slow device);
       ``tests/test_stability.py`` (record cut at 45 GHz).
   * - F10
     - PAE over mismatch was run only at tt, where the margin is widest.
     - medium
     - A project row holds PAE at ss_hot over eight samples. It was missed (least 19.5%)
       until the 5 ohm bypass resistors of H3 raised the stage's gain, and is met at 20.32%
       (clean-clone CI run of fac7d93).
     - ``pae_mismatch_ss_hot``
   * - F11
     - The plan's Y2 coefficient read 1.61 and Ropt was stated three ways.
     - low
     - Ropt is stated once, 173 ohm a collector, in ``doc/measurements.md``, and every
       ``--ropt`` uses it.
     - reading
   * - G1
     - The swing aim of V1/Vdc 1.1 with V2/V1 0.2 saturates both HBTs at ss_hot.
     - high
     - Aims of V1/Vdc 0.9 or more and an in-phase V2/V1 of 0.25 or more, bounded at 0.96.
     - ``large`` post prints V1/Vdc, V2/V1 with its phase and the lowest Vce.
   * - G2
     - A half-wave current's 2f0 meets a reactive 2f0 load in quadrature and deepens the
       trough.
     - high
     - The stage keeps its conduction angle, and V2 is judged by its in-phase part.
     - as G1
   * - G3
     - A class-B bias needs more drive than the current-limited driver gives.
     - high
     - No class-B bias. The load line and the 2f0 termination were changed instead.
     - ``large`` at ss_hot (``pout``, ``pae``, ``prf_driver_mw``)
   * - G4
     - The large-signal sign check fails at 24 GHz, where the fundamental is inductive, and
       xi from Y2 cannot stay near zero at both 48 and 60 GHz.
     - high
     - The common-mode resonance stays above 60 GHz at twice the loop estimate (xi from Y2
       at 30 GHz on the AC route is -0.07 to -0.21 there). Moving the tuning down far enough for 24 GHz
       cost the 28 GHz PAE row, so the smaller xi is kept and the item stays open.
     - ``xi_sign_large_edges`` and ``xi_sign``, in ``signoff/pending``
   * - G5
     - Less compression at ss_hot stops the model's fit.
     - medium
     - Every attempt was checked for AM-PM and the model fit at ss_hot and ff_cold.
       Compression at ss_hot is 3.8 dB.
     - ``ampm`` and ``model`` at every corner
   * - H3
     - Each CB base reached its 65 fF bypass through a Metal1 bus and a via stack whose
       inductance was in no netlist, and the stability sweep stopped at 90 GHz.
     - medium
     - The CB base and its bypass are separate stage ports, joined in ``stage_paths``
       through the drawn loop's estimate. The bypass now sits beside the split with a
       Metal5 return plane over the bus, which brings the loop from 16.3 to 10.15 pH and
       1.91 ohm a side, with 5 ohm of rppd in series with each bypass (10 ohm took the
       amplifier's mu near 20 GHz under 1 at ff_cold).
     - ``layout/return_inductance.py`` and its tests; ``stage_stability`` (see J3)
   * - H4
     - The stage's inputs were Metal1 inside the cell under its ground metal, with no
       estimate of the feed.
     - medium
     - The inputs leave on 4 um TopMetal2 strips over the decoupling to the bottom edge,
       where the interstage secondary's terminals are assumed. The feed, 19.2 pH a side with
       a coupling of 0.178 and 1.21 ohm, is carried in ``stage_paths``.
     - ``large``, ``ampm`` and ``stability`` at twice the feed (``--at feed_scale=2`` on
       commit 6d5ed9a, README): every row of the three holds except those already open; the
       least K at ff_cold falls from 96 to 5.4.
   * - H5
     - CI took 34.5 minutes and ``make`` ran its benches one at a time.
     - medium
     - ``make`` runs every typical bench in one ``signoff sim`` call on every core. The
       system bench's window moved to where its carrier has settled, the decoupling fault
       is caught by the transistors' own settling row in seconds, the project rows start
       the longest runs first, the two configurations run side by side and the tests run on
       four workers. The carrier windows of ``large`` and ``loadpull`` stay at 4 ns, since
       shorter ones hide drift (failure notes).
     - clean-clone ``.ci/run`` of fac7d93, 24 minutes on 8 cores (1441 s, 9808 s of
       analysis); ``make`` on a fresh clone of 1856d14, 6 minutes.
   * - H6
     - The stage's substrate ring had ties only at its sides.
     - low
     - Contacts run along all three rows of the ring. The bottom row has none on its
       middle 8.6 um, where the CE base feed crosses on Metal1 (failure notes).
     - DRC and LVS of ``signoff/pa_stage.toml``
   * - J3
     - A hand model of the CB device put a negative real part at its emitter between 200
       and 420 GHz with the base path in place.
     - medium
     - The loop was shortened (H3) and each bypass damped by 5 ohm. The rows
       ``stage_stability`` and ``stage_node_modes`` hold K and mu from 90 to 500 GHz at every
       corner and bias scale with the loop at one and two times its estimate, with no growing
       resonance at the CB emitters or bases. At the estimate the least is 1.071 (ff_cold);
       at twice it ff_cold falls to -0.88 at 170 GHz, which stays open with three attempts.
       A 0.1 ps kick at a CB base at ff_cold dies away by 1.1e-4 (estimate) and 9.3e-5
       (twice) in 36 ps (``make cb-kick`` on commit 6d5ed9a).
     - ``stage_stability`` and ``stage_node_modes`` in the CI run of fac7d93;
       ``boltburst:spec:stage_stability`` in ``signoff/pending``; ``make cb-kick``
