Design review
=============

The plan of ``gmc_lpf`` was reviewed once before any design work. The review worked from the requirements and the plan by reading, hand calculation and single-device ngspice runs, and simulated no transconductor, bias core or whole filter. A second review of the plan, by reading alone, added the case S1. This table records each finding in the project's own words, the fix that the plan now carries, and the test or run of this project that covers it. A part that is not built yet is marked so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - An input pair pushed to gm/Id near 11 needs 0.66 to 0.71 V of Vgs, so at the bottom of the swing the tail leaves saturation and HD3 falls to about -20 dB.
     - blocks sign-off
     - The pair runs in weak inversion (gm/Id of 20 or more) with a weak-inversion mirror (Vsg at most 0.8 V at ss and -40 C). VCM comes from the common-mode window of the sized OTAs.
     - The tool sizes the cells from the device tables: pair gm/Id from 21.3 (ff, 85 C) to 27.8 (ff, -40 C), mirror Vsg 0.714 V at ss and -40 C, and VCM = 0.805 V, chosen from the windows. ``tests/test_transconductor.py`` holds the window check with a case just past each end. The ``window`` rows of ``signoff run`` hold VCM ± 130 mV inside the window of both cells after extraction at every corner and temperature, with 40 mV to spare at ss and -40 C (Transconductor cells, section Predicted and measured figures). Not built yet: the ``hd3`` rows.
   * - R2
     - Trimming the tail currents moves gm only as I to the power 0.6 near moderate inversion, so the 5-bit code saturates before the passive corners are trimmed out.
     - misses a row
     - The core resistor of the constant-gm bias is trimmed in segments, so gm follows 1/R at every code over 0.70 to 1.40 with steps of at most 3 %. A code at either end of the range fails.
     - Not built yet: the bias core, the trim, its unit test against the passive spread and the ``trim_code`` row.
   * - R3
     - The 1 pF load on ``out`` was left out of C2 and raises Q, which puts f-3dB after the trim at 1.09 MHz and above.
     - misses a row
     - C2 is sized net of the load and both capacitors net of the node parasitics, with C raised to 10 pF.
     - Not built yet: the filter block, its ``ac`` bench with 1 pF on ``out`` and the compare step.
   * - R4
     - The -90 degree trim leaves every Q error in f-3dB, and excess phase in each integrator with a low mirror doublet reaches 1.13 MHz at nominal R and C.
     - misses a row
     - The prediction models finite gain, the mirror doublet, node parasitics and the load, and pre-distorts C1/C2. The mirror pole stays at 30 f0 or more.
     - The tool sizes the mirror pole to 45 MHz or more at every corner, counting the mirror node's wiring from the extracted cells. The input pair's transit time adds about as much excess phase again, and the tool predicts both: -0.86 to -1.04 degrees at 1 MHz, against -0.95 to -1.21 degrees from the ``ota`` bench after extraction (Transconductor cells, section Predicted and measured figures). Not built yet: the prediction of Q with both terms and its test against a one-pole hand calculation, the compare step and the ``ac`` rows.
   * - R5
     - With OTA2 drawn as two copies of one unit there were no separate widths for the gm1/gm2 swap fault to exchange, and swapping the pairs alone could pass.
     - blocks the named fault
     - OTA1 and OTA2 are separate cells with their own sizes, and OTA2 has twice the fingers of OTA1 in every device.
     - ``ota_gm1`` and ``ota_gm2`` have their own entries in the sizes file; ``zarif-sizer emit`` refuses sizes in which OTA2 is not OTA1 doubled (``tests/test_emit.py``), and the layout plan is tested to double every device (``tests/test_layout_plan.py``). Both cells pass drc, lvs and pex in ``signoff run``. Not built yet: the width-swap ``[[fault]]``, which comes with the filter block.
   * - R6
     - A series res_high_po and res_xhigh_po resistor is zero-TC only in simulation, since ngspice does not apply the TC of res_xhigh_po.
     - degrades margin
     - The core resistor is res_high_po alone, and its f0 drift of +3.4 % and -2.9 % is budgeted.
     - The device tables hold res_high_po at the three passive corners and temperatures, with ngspice's TC: -2.7 % at -40 C and +3.2 % at 85 C against 27 C for 20 um of length (Device tables, section Passives). Not built yet: the ``ac`` rows at -40 and 85 C.
   * - R7
     - An excess noise factor of 2 understates the thermal noise; the kit's models give n near 5 for this OTA, which with 5 pF would use up the noise budget before flicker.
     - degrades margin
     - The budget uses n of 5 and C of 10 pF, about 58 uVrms before layout against 80 uVrms.
     - From the device tables the sized OTAs have n of 2.8 to 3.4, and the predicted thermal output noise from 1 kHz to 1 MHz is at most 41.0 uVrms (ff, 85 C), against 49.7 uVrms for the review's n of 5. ``tests/test_transconductor.py`` holds the tool's integral to (0.78 n1 + 0.22 n2) k T / C within 3 %, and ``tests/test_devices.py`` holds the tables' noise of one pair finger to an ngspice noise run. Not built yet: the ``noise`` bench of the filter and the ``noise`` rows.
   * - R8
     - 40 dB of DC gain needs a mirror near L = 8 um whose pole falls near 2 MHz, and 1.2 V leaves no room for a cascode.
     - degrades margin
     - The gain budget is 31 dB or more at every corner, and the Q loss from finite gain is counted in the f-3dB budget.
     - The tool sizes the pair and mirror lengths for 31.5 dB or more. The ``ota`` bench after extraction gives 31.86 to 32.68 dB for both cells over the five corners and three temperatures, within 0.25 dB of the prediction (Transconductor cells, section Predicted and measured figures). ``tests/test_ota_bench.py`` compares the bench gain with gm/(gds2 + gds4) at tt. Not built yet: the filter's gain prediction and the ``ac`` passband rows.
   * - S1
     - The amplitude check at 100 kHz used the tail-current term alone (about 0.6 V), while ``vin``, ``v1`` and ``out`` all drive OTA inputs whose common-mode window leaves only about 0.1 V either side of VCM.
     - misses a check
     - The amplitude module has a window bound, the least over those nodes of the room to the window edge over the node gain. The test signal check requires the window bound to cover the 100 mV test amplitude and applies the three-times margin to the tail-current terms only.
     - ``tests/test_amplitude.py`` holds a case just past each limit. With the plan's window estimate of 0.61 to 0.85 V and VCM of 0.75 V the window bound is 99.8 mV, so the check fails there. This is why the window must hold VCM ± 100 mV with 30 mV to spare. The main job now applies the check to the windows of the sized OTAs at ss, -40 C and ff, 85 C: the window bound at the 100 kHz test tone is 164 mV and the tail-current bound 603 mV, and a test signal past the window bound stops the job (``tests/test_cli.py``).
