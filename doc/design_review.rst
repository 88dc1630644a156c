Design review
=============

The plan of glosar was reviewed twice before design work, once more when the whole converter first converted on the schematic, and once more when the comparator had been drawn and the plan gained the energy redraw, the offset trim and the foreground calibration, each time by reading and hand calculation only. Cases 11 to 16 come from the third reading and cases 17 to 21 from the fourth. A fifth reading, when the trim moved to the top plates, gave cases 22 to 26. Cases 19, 22, 24 and 25 belong to the calibration, which is not built yet, and are left out of the table until it is. Each case below held for the plan or the design as it then stood. The table gives the failing case, its severity, the fix that the design carries (or the reason for none) and the test or run that covers it now. A case whose covering part is not built yet says so and stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With top-plate sampling alone every DAC step is scaled by Cdac/(Cdac + Cpar) and the input is not, so the reach is about ±1.13 V and inputs beyond it clip.
     - serious
     - The H6 and H5 halves (48 units a side) sample the input on their bottom plates and go to vref after the sampling instant, which gives a reach of vref·511·Cu/(464·Cu + Cpar), at least 1.2 V while Cpar ≤ 45·Cu.
     - Converter bench at every corner, end points at ±1.19 V (row ``converter_reach``); ``make endpoints`` records them at tt and ff_hot; row ``dac_parasitic`` holds Cpar to 45 units at every corner.
   * - 2
     - No tail capacitor meets both the drop needed at ss_cold with a low common mode and the floor on dip/din at ff_hot with a high one.
     - serious
     - Ctail is sized for the binding case only (ss_cold, dvcm −0.1 V), the tail switch opens once the latch has decided (early cut-off), and the energy is budgeted at tt with dvcm +0.1 V. The fix also asked for the common source to be reset with Ctail, but grounding it while dip and din are precharged to vdd passes the pair's full current through the whole reset phase (tens of pJ a cycle by hand estimate, against a limit of 250 fJ). The common source therefore floats during reset, and the charge that it brings to Ctail (about 5 fC at ss_cold) is counted in Ctail's size.
     - ``comp_decision_time`` at ss_cold and ``comp_energy`` at tt, each at dvcm −0.1, 0 and +0.1; ``comparator_speed`` prints the lowest dip/din.
   * - 3
     - A reset that leaves the sampler tracking never charges the bootstrap capacitors, so the switches stay open and the first frame converts the power-up charge.
     - serious
     - Reset holds the sampler in hold (trk low) with the DAC in its track state, and the first frame after reset starts at cycle 0.
     - ``sampler_startup`` from a held reset; the converter bench counts the first frame after reset; the logic's reset test checks the reset state (row ``logic_reset``).
   * - 4
     - A NAND SR latch fed straight from latch outputs that rest low is forced to q = qb = 1 at every reset, so the decision survives only a hold race against the logic's clock.
     - serious
     - An inverter on each latch output drives the SR latch, so s_n and r_n rest high and the decision holds until the next evaluation.
     - ``comparator_speed`` prints ``cmp_held``, held by the row ``comp_hold`` at every corner.
   * - 5
     - The model's raw codes agree with the transistors within 1 LSB at ±1.05 V only if each side's gain is known to 0.2 %, which a small-signal estimate misses.
     - serious
     - The model takes each side's gain and step from a block run of the switches, DAC, extracted comparator and logic at ±1.05 V and ±1.19 V. The step per unit is taken over the whole way back to the comparator's common mode and scaled to the block run's own codes, because the comparator's kickback moves the top plates by a few millivolts over a conversion and the static step alone left the model 2 LSB short at ±1.05 V.
     - Row ``model_agreement`` at every corner: the converter bench runs its block runs, the transistor converter on its ten levels and the model on the same levels, and prints the largest raw-code difference. ``tests/test_model.py`` checks the model's codes against an ideal quantiser and a known offset and gain.
   * - 6
     - A unit capacitor sized at nominal falls to about 2.0 fF at cap low, which comes with 125 C, so Cdac and kT/C miss their budget at ff_hot.
     - minor
     - The unit is sized at cap low (1.2 µm square drawn).
     - ``dac`` bench prints Cdac, σu and kT/C at each corner, in every ``signoff run`` through the rows ``dac_parasitic`` and ``dac_settling``.
   * - 7
     - A switch sized for 250 Ω at ss_cold leaks several nA at ff_hot with vin = 0, a droop of several mV on one side.
     - minor
     - Ron is set from settling (at most 1 kΩ), and droop at vin = 0 is measured at ff_hot.
     - Row ``sampler_droop`` holds ``droop_mv`` to 1.17 mV at ff_hot; the converter and model benches run ``sampler_startup`` at their own corner and the model takes the droop from it.
   * - 8
     - An offset search that re-reads the models at each step takes 60 to 105 CPU-minutes, too long for CI on two cores.
     - minor
     - The offset search alters the input source between transients without a reset, the current bench simulates one conversion after a hold, and a layout fault will aim at DRC or LVS.
     - CI's run time is recorded with each landing.
   * - 9
     - The H6 and H5 drivers see only trk and their control bit, so they pull those plates to vref while the bootstrapped switch is still opening, and part of the bottom-plate share is lost (reach about 1.17 V at Cpar = 45·Cu).
     - serious
     - The logic has an output ``drive`` that enables the H6 and H5 drivers from cycle 5 to cycle 14 and is low in cycles 15 and 0 to 4 and in reset, and the DAC gates those drivers with it, so the plates float in cycle 4.
     - Converter end points at ±1.19 V (row ``converter_reach``); the logic bench checks the cycles of ``drive`` (row ``logic_bench``).
   * - 10
     - No gating row checks that the converter reaches ±1.2 V, since the eight levels stop at ±1.05 V and the fit removes gain, so a reach of 1.17 V passes every row.
     - serious
     - The converter bench converts +1.19 V and −1.19 V after the eight levels, and the project's row ``converter_reach`` fails at any corner where either code is 0 or 1023.
     - ``converter_reach`` at every corner.
   * - 11
     - The top-plate parasitic is 15 to 25 units, not the 45 that the plan allowed, so the reach is 1.25 to 1.28 V and the fitted LSB 2.46 to 2.51 mV against 2.34 mV.
     - serious
     - Fifteen grounded padding units on each top plate, written by ``scripts/gen_cdac.py`` and never switched, set from the converter bench's fitted LSB, which holds the real comparator. The trim arrays' branch now loads each plate as the padding did, and the padding is zero (case 26).
     - Rows ``converter_lsb`` (2.344 to 2.44 mV) and ``converter_reach`` at every corner.
   * - 12
     - The offset row is a sigma of 20 samples, which scatters by about 16%, and extraction renumbers the devices and draws new samples. At 4.84 mV the chance of reading above 5 mV is about 38%.
     - serious
     - The schematic was brought down towards 4 mV with a quad input pair of 4 × 3u/0.45u a side, shorter latch inputs and longer cross-coupled nfets. Three attempts are recorded in the comparator's notes, and the best design is kept where the margin stays short. The extracted core reads 4.42 mV over 60 samples at ff_hot_lowv, dvcm −0.1 (Comparator, Measured figures), against 2.91 to 3.07 mV in CI's 20-sample draw: the 5 mV row holds, the 3 mV stretch is not met.
     - ``comp_offset_sigma`` on the extracted core at tt, ss_cold and ff_hot for dvcm −0.1, 0 and +0.1, and the project's row ``comp_offset_sigma_lowv`` at ff_hot_lowv, the crossing where the offset was largest.
   * - 13
     - Ctail sized at cap high is 24% smaller at cap low. At slow transistors, −40 C and 1.62 V with res and cap low the decision took 3.16 ns.
     - serious
     - Ctail is sized at cap low on the extracted core, now 10.4 µm square with 0.8u tail switches. The crossing is kept as the project's corner ``ss_cold_caplow``.
     - Row ``comp_decision_time_caplow`` at ``ss_cold_caplow``, on the extracted core.
   * - 14
     - Layout wiring of 3.5 fF switched every cycle spends the whole 11 fJ energy margin at tt, dvcm +0.1.
     - serious
     - The preamp's clock phases come from the buffer at the top of the cell, the stop inverters sit beside the tail switches, and the schematic carried raised wire loads while it was sized. The drawn core keeps its wiring to a few femtofarads a net.
     - ``comp_energy`` on the extracted core at tt.
   * - 15
     - The dac testbench's 20 fF comparator stand-in gives a gain up to 0.43% away from the converter's, enough to fail the model's agreement by 2 LSB at ff_hot, and the same stand-in would have set the padding.
     - serious
     - The padding is set from the converter bench, which holds the extracted comparator. The model takes each side's gain, Cpar and common mode from the block run ``benches/side_gain.sp``, which holds the switches, the DAC, the extracted comparator and the logic, never from the dac testbench's stand-in.
     - Row ``model_agreement`` at every corner, with the parameters from that block run at the same corner.
   * - 16
     - The kit's CDL describes cells with bare M devices that the ngspice models do not define, and CI time grows with the extracted comparator, a second configuration, the model and the flow.
     - minor
     - The two configurations run side by side under ``make test``. The current bench takes the logic from the routed netlist, which OpenROAD's ``write_cdl`` writes with the kit's SPICE library as masters and the supplies as ports.
     - Row ``total_current`` on the routed netlist; the flow's rows ``flow_routed``, ``flow_slack_slow`` and ``flow_slack_fast``. CI time is recorded with each landing.
   * - 17
     - The wiring of the drawn comparator costs about 2.1 fJ/fF on the nets that switch every cycle, not 3.2, and the devices alone draw 197 fJ, so 225 fJ cannot be reached by placing wires alone.
     - serious
     - The energy is split by block and by net on the extracted core, and the wiring of each net is costed from its own swing and, by removing it from the extracted netlist, from what it costs the stop. The first floorplan ended at 256.2 fJ after ten drawn attempts. A second floorplan puts the latch right above the input pair and the stop inverters, the tail switches and the precharge devices in one band, and 0.8u tail switches with a 10.4 µm Ctail, lighter cross-coupled devices and a minimum clock buffer bring it to 244.2 fJ at tt, dvcm +0.1, within 250 fJ but short of the 237 fJ aimed at. The per-net wiring targets are not met.
     - ``comp_energy`` on the extracted core; ``make energy-split``, recorded in ``runs/energy_split_first_drawing.txt``, ``runs/energy_split_first_floorplan.txt`` and ``runs/energy_split.txt``; the attempts in the comparator's notes.
   * - 18
     - A trim acting through the pair's I/gm grows 1.7 times from −40 C to 125 C, so six magnitude bits cannot give a 0.5 mV step at the fast, hot corner and an 18 mV range at the slow, cold one, and a code found at 27 C is wrong by a third at 125 C.
     - serious
     - Seven magnitude bits and a sign. A first cut of a capacitive trim on dip and din met the step and the range at every corner on the schematic but was not monotonic at four corners, and a current trim beside the pair held no ratio across corners. The trim is now a charge on the top plates: a ``glosar_trimdac`` on each plate, seven binary groups of the DAC's unit behind a bridge of 17 units, whose step is a ratio of MIM capacitors and vref and so holds over temperature.
     - Rows ``trim_step``, ``trim_range`` and ``trim_monotonic`` on the ``trim_weights`` deck at every corner; ``trim_ratio`` on the extracted comparator; ``make trim-drift`` records the residual of a code found at 27 C at −40 and 125 C in ``runs/trim_drift.txt``.
   * - 20
     - At the largest trim code the trip point moves by 18 to 25 mV, so a speed bench that steps ±1 mV about zero measures a saturated comparator.
     - serious
     - The trim acts on the top plates, outside the comparator, so the comparator sees only the trimmed input and its energy and decision time do not depend on the code. No comparator row is repeated at the largest code.
     - The rows of ``comparator_speed`` at code zero; ``trim_ratio`` shows that the trip point moves by the trim's own charge ratios up to ±127.
   * - 21
     - A trim sweep with a reset at each code, and a calibration of twelve frames at transistor level, add tens of CPU-minutes to a CI of 25 minutes.
     - serious
     - Every code of a corner and dvcm is measured in one deck that changes the code between transients, as the first cut's trim bench did, and the transistor calibration is built with one vote a bit. The current bench starts its frame after a hold of 0.44 µs from reset rather than 1.06 µs, which cuts its run by about 13% with the same figure. signoff hands out the locked rows' runs first, and those are the longest (the offset samples, the converter, the current and the model).
     - CI's run time, recorded with each landing.
   * - 23
     - The trim deck drives the comparator through the benches' fixed 1.9 pF source, which is not the corner's Ctot, so its trip-point moves are 0.76 to 1.25 times the trim's top-plate steps and a row on their absolute size fails at every corner.
     - serious
     - The trim deck judges the moves in ratios, move(127)/move(64) and move(64) − move(63) in steps of move(64)/64, against the same ratios of the trim's own charge, metered on a third array in the same deck. The absolute step is judged by ``trim_weights`` at the corner's Ctot.
     - Row ``trim_ratio`` (at most one step) at every corner; rows ``trim_step`` and ``trim_range`` on ``trim_weights``.
   * - 26
     - Without the padding units the top plate keeps only 3 to 4 Cu of room under the LSB row once the trim arrays and the calibration switch are on it, and a bridge capacitor drawn as one plate would move the step by 17% between the capacitor corners.
     - minor
     - The bridge capacitor is 17 of the DAC's units in parallel, and the trim branch (about 15 Cu in hold) replaces the 15 padding units, so the padding is now zero. The calibration switch is not built yet, and its unit of capacitance will be checked against the same rows when it is.
     - ``trim_weights`` prints Cb/Cu and the branch's load at every corner; rows ``dac_parasitic``, ``converter_lsb``, ``converter_reach`` and ``comparator_cm`` at every corner with the trim arrays in place.
