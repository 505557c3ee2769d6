Design review
=============

The plan of the converter was reviewed before any circuit existed, by working concrete cases through it at the worst corner. Each finding below was fixed in the plan. The last column names the run or test that now covers it, or says plainly that nothing covers it yet. "conversion@tt" means ``signoff sim signoff/seaglass_therm.toml conversion --corner tt``, and the same bench runs at ss_cold and ff_hot in ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - The comparator strobed at the end of phi1, while int1 sat in unity-gain auto-zero, so every SAR trial returned the sign of the OTA offset and the fine loop lost its zero.
     - int2's feed-forward capacitors hold x1 from the end of phi2 through phi1, and the comparator sees a·x1 + b·x2 (x1 alone in the coarse steps).
     - conversion bench at every corner: ``coarse_error``, ``int1_swing_mv`` and ``int2_swing_mv``.
   * - R2
     - blocker
     - A ΔVBE/R cell closed by a PMOS diode or an NMOS stack needs 1.68 to 1.81 V at ss, −40 °C, against 1.62 V, and the PTAT current collapses.
     - The emitters are forced by an NMOS-input opamp biased from the loop current, with no cascode inside the loop.
     - bias bench at ss_cold: ``headroom_mv``, ``start_us`` and ``pm_deg`` (row bias_phase_margin).
   * - R3
     - major
     - The controller on the analog supply would leak four to eight times the power-down limit at ff, 85 °C, while d_cosim draws nothing.
     - The logic has its own supply vddd, and the power-down row measures vdda alone.
     - conversion bench ``idd_pd_na`` on vdda (row powerdown_current at ff_hot). The flow's leakage report is not built yet (pending ``flow_bench``).
   * - R4
     - major
     - About 40 minimum-length gates on vdda leak 55 to 70 nA at ff, 85 °C.
     - Every gate on vdda uses L of 1 µm or more, or pfet_01v8_hvt.
     - conversion bench ``idd_pd_na`` at ff_hot.
   * - R5
     - major
     - The macro's transient could take 8 to 17 min a corner and CI about 35 min on 8 cores.
     - At most 1200 MOSFETs and 10 min a corner for the transient.
     - tests/test_netlist.py counts the macro's MOSFETs through the hierarchy (832). The timed conversion runs in the README took 11 to 13 min a corner, over the budget, and stands in signoff/pending (``conversion_runtime``).
   * - R6
     - minor
     - The coarse budget left out OTA1's offset at o1 and single-cycle noise.
     - Coarse terms combined as a root sum of squares with OTA1's offset (0.36 X at 3σ).
     - Not covered yet: the offset mismatch runs and the model are pending (``offset_bench``, ``model_bench``).
   * - R7
     - major
     - The comparator had no pd, and from a power-down operating point its latches sat at mid-rail, drawing tens of µA.
     - pd resets the comparator with bs low and parks the phases.
     - conversion bench: ``idd_pd_na`` and ``bs_pd_v`` in power-down.
   * - R8
     - major
     - The SC CMFB and Cint give the OTA benches no DC path, so a plain operating point puts the outputs at a rail.
     - The operating point comes from a transient of the clocked circuit and is carried into the AC analysis.
     - ota1 and ota2 benches: ``vocm_mv`` printed beside ``pm_diff_deg`` and ``pm_cm_deg``.
   * - R9
     - major
     - Two synchroniser flops and an extra FSM edge started the first SAR step at 99.9 µs for a release just after an edge, with the phases running and the integrators not yet reset.
     - pd asserts init asynchronously, init is released through the synchroniser chain with no extra edge.
     - conversion bench releases pd 0.1 µs after a rising edge: ``wake_us``, ``first_step_us``. The logic bench with releases before, at and after an edge is pending (``logic_bench``).
   * - R10
     - minor
     - A pd pulse shorter than a period was never seen by the controller.
     - pd clears therm_ctrl asynchronously.
     - Not covered yet: logic bench and reset test pending (``logic_bench``, ``reset_bench``).
   * - R11
     - minor
     - With a dead front end the SAR reached n = 31 or 0 and lo or hi wrapped in 5 bits.
     - k, lo and hi are clamped to 0..30 and range_err flags n outside 8..28.
     - Not covered yet: logic bench with bs stuck at 0 and at 1 is pending (``logic_bench``).

Second review
-------------

Two more cases were found by reading the plan, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - major
     - The first SAR step had a latest start (80 µs) but no earliest. With two synchroniser stages and a release just before an edge, the step ran from 20 to 40 µs, before a bias that settles in 45 µs at −40 °C, so ve5 − ve1 was far too large and the reading off by about +15 °C with no range_err.
     - init leaves a four-flop synchroniser, so the first step starts 60 to 80 µs after release, and ve1 and ve5 must be settled by 60 µs.
     - RTL: ``SYNC_STAGES = 4`` in therm_ctrl. early_release bench at every corner (pd released 0.1 µs before an edge): rows early_release_first_step (60 to 80 µs) and early_release_coarse (n within ±1 of floor(X)), the latter missed at ss_cold (+2) by a slow comparator decision and listed in signoff/pending. bias bench row emitters_settled (``ve_settle_us`` at most 60 µs). conversion bench ``first_step_us`` for a release just after an edge.
   * - S2
     - major
     - Nothing measured the comparator and OTA1 offsets that decide the coarse code. A 30 mV latch offset at x1 (1.4 X units at 32 °C) gives n = 13 for X = 15.3, outside the fine range, with no range_err.
     - Offsets measured in mismatch block runs at each corner, and the model runs the SAR with them and the fine loop with its real limits.
     - Not covered yet: pending (``offset_bench``, ``model_bench``).
