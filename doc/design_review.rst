Design review
=============

The plan of glosar was reviewed twice before design work, by reading and hand calculation only. Each case below held for the plan. The table gives the failing case, its severity, the fix that the design carries (or the reason for none) and the test or run that covers it now. A case whose covering part is not built yet says so and stands on ``signoff/pending``.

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
     - ``sampler_startup`` from a held reset; the converter bench counts the first frame after reset; the SAR sequence test checks the reset state.
   * - 4
     - A NAND SR latch fed straight from latch outputs that rest low is forced to q = qb = 1 at every reset, so the decision survives only a hold race against the logic's clock.
     - serious
     - An inverter on each latch output drives the SR latch, so s_n and r_n rest high and the decision holds until the next evaluation.
     - ``comparator_speed`` prints ``cmp_held``, held by the row ``comp_hold`` at every corner.
   * - 5
     - The model's raw codes agree with the transistors within 1 LSB at ±1.05 V only if each side's gain is known to 0.2 %, which a small-signal estimate misses.
     - serious
     - The model is to take each side's large-signal gain from block runs at the end levels.
     - Open: the model is not built yet, so ``model_agreement`` stands on ``signoff/pending``.
   * - 6
     - A unit capacitor sized at nominal falls to about 2.0 fF at cap low, which comes with 125 C, so Cdac and kT/C miss their budget at ff_hot.
     - minor
     - The unit is sized at cap low (1.2 µm square drawn).
     - ``dac`` bench prints Cdac, σu and kT/C at each corner, in every ``signoff run`` through the rows ``dac_parasitic`` and ``dac_settling``.
   * - 7
     - A switch sized for 250 Ω at ss_cold leaks several nA at ff_hot with vin = 0, a droop of several mV on one side.
     - minor
     - Ron is set from settling (at most 1 kΩ), and droop at vin = 0 is measured at ff_hot.
     - Row ``sampler_droop`` holds ``droop_mv`` to 1.17 mV at ff_hot; passing it to the model waits for the model.
   * - 8
     - An offset search that re-reads the models at each step takes 60 to 105 CPU-minutes, too long for CI on two cores.
     - minor
     - The offset search alters the input source between transients without a reset, the current bench simulates one conversion after a hold, and a layout fault will aim at DRC or LVS.
     - CI's run time is recorded with each landing.
   * - 9
     - The H6 and H5 drivers see only trk and their control bit, so they pull those plates to vref while the bootstrapped switch is still opening, and part of the bottom-plate share is lost (reach about 1.17 V at Cpar = 45·Cu).
     - serious
     - The logic has an output ``drive`` that enables the H6 and H5 drivers from cycle 5 to cycle 14 and is low in cycles 15 and 0 to 4 and in reset, and the DAC gates those drivers with it, so the plates float in cycle 4.
     - Converter end points at ±1.19 V (row ``converter_reach``); the SAR sequence test checks the cycles of ``drive``.
   * - 10
     - No gating row checks that the converter reaches ±1.2 V, since the eight levels stop at ±1.05 V and the fit removes gain, so a reach of 1.17 V passes every row.
     - serious
     - The converter bench converts +1.19 V and −1.19 V after the eight levels, and the project's row ``converter_reach`` fails at any corner where either code is 0 or 1023.
     - ``converter_reach`` at every corner.
