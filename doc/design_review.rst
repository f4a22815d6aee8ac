Design review
=============

The plan of ``gmc_lpf`` was reviewed once before any design work. The review worked from the requirements and the plan by reading, hand calculation and single-device ngspice runs, and simulated no transconductor, bias core or whole filter. A second review of the plan, by reading alone, added the case S1. Two later reviews added R9 to R13. A review of the first landing, by calculation and by reading the landed code, added R9 and R10. A review of the bias, trim and block plan worked concrete cases through schematic-level ngspice runs of a constant-gm core feeding the two transconductors, and added R11 to R13. A schematic-level simulation of the assembled lowpass, made from the landed cells, added R14. Probes of the signed-off block, its benches at crossings of corner, temperature and supply and a random change of its sizes, added R24 to R27. The comparison of the prediction with the sign-off run and a test of the device tables against ngspice where the sized devices operate added R28 to R31. The shared design review's R15 to R23 belong to the LDO, to the start-up margin of ``bias_gm`` and to the next release's blocks, none of which is built yet, and stand outside this table. Those runs were not of the project's own bias, so their figures show the mechanisms and not this design's numbers. This table records each finding in the project's own words, the fix that the plan now carries, and the test or run of this project that covers it. A part that is not built yet is marked so. The figures of ``signoff run`` are those of the sign-off run on the final views, made on 25 December 2026 and ended at 18:43 UTC, and described in Transconductor cells, Constant-gm bias and Lowpass block gmc_lpf.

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
     - The tool sizes the cells from the device tables: pair gm/Id from 20.6 (tt, 85 C) to 26.7 (ss, -40 C), mirror Vsg 0.718 V at ss and -40 C, and VCM = 0.795 V, chosen from the windows. ``tests/test_transconductor.py`` holds the window check with a case just past each end. The ``window`` rows of ``signoff run`` require of both cells after extraction, at every corner and temperature, the upper end of the window at 0.925 V (VCM + 130 mV) or above and the lower end at 0.65 V or below. The lower limit was set for the former VCM of 0.78 V and is 15 mV stricter than VCM - 130 mV. The narrowest window, 0.611 to 0.986 V at ss and -40 C, leaves 39 mV and 61 mV to spare (Transconductor cells, section Predicted and measured figures). The ``hd3`` rows hold HD3 at 200 mVpp and 100 kHz after extraction and the trim at -70.9 dB or less at every corner and temperature, worst at ff_rchigh and 85 C, where the swing leaves 183 mV to the window below and 111 mV above, and at -74.9 dB or less on 30 mismatch samples. The project's ``out_vpp`` rows hold the swing at 200 mVpp within 2 % in the same runs (Lowpass block gmc_lpf, section Distortion).
   * - R2
     - Trimming the tail currents moves gm only as I to the power 0.6 near moderate inversion, so the 5-bit code saturates before the passive corners are trimmed out.
     - misses a row
     - The core resistor of the constant-gm bias is trimmed in segments, so gm follows 1/R at every code over the span that the corners need with steps of at most 3 %. A code at either end of the range fails.
     - ``bias_gm`` trims its res_high_po string with six binary segments, and ``zarif-sizer size`` refuses a design whose prediction needs a code outside 2 to 61 at 27 C at any corner for a part 3 sigma fast or slow (R14, ``tests/test_bias.py``). The trim rows of ``signoff run`` hold the range and the steps after extraction (R9, R12). The code arithmetic puts the passive crossings of that run at codes 29 (ss_rclow) and 46 (ff_rchigh) (Constant-gm bias, section Trim). ``tests/test_bias.py::test_trim_covers_the_passive_spread`` requires the gm that puts gm/C back on its tt value at 27 C, from the predicted gm of OTA1 and the cap_mim_m3_1 table of each corner and moved 3 sigma either way, to lie strictly between the predicted ratios at codes 0 and 63, and ``test_passive_crossings_need_the_most_trim`` requires ss_rclow to need the least and ff_rchigh the greatest. The ``trim_code`` row holds the code that each bench's factory trim chooses within 1 to 62 at every corner and temperature after extraction, and the run of the block gave 20 at ss_rclow and 51 at ff_rchigh, with f-3dB after the trim of 983.5 to 1013.1 kHz at the five corners (Lowpass block gmc_lpf, section Predicted and measured figures).
   * - R3
     - The 1 pF load on ``out`` was left out of C2 and raises Q, which puts f-3dB after the trim at 1.09 MHz and above.
     - misses a row
     - C2 is sized net of the load and both capacitors net of the node parasitics, with C raised to 10 pF.
     - ``zarif-sizer size`` draws C1 net of the gate, drain and wiring capacitance on ``v1`` and C2 net of the 1 pF load and the same terms on ``out`` (9.733 pF and 8.579 pF), and the ``ac`` and ``op`` benches load ``out`` with 1 pF. The extracted block carries 123.0 fF of wiring on ``v1`` and 128.1 fF on ``out``, against the tool's estimates of 131 fF and 139 fF. After extraction and the trim, f-3dB lies from 983.5 to 1013.1 kHz at every corner and temperature, and the prediction lies within -1.1 to +0.2 % of it (Lowpass block gmc_lpf). ``zarif-sizer compare`` sets every predicted figure beside the sign-off run's in CI, each with its band (Lowpass block gmc_lpf, section Prediction against extraction).
   * - R4
     - The -90 degree trim leaves every Q error in f-3dB, and excess phase in each integrator with a low mirror doublet reaches 1.13 MHz at nominal R and C.
     - misses a row
     - The prediction models finite gain, the mirror doublet, node parasitics and the load, and pre-distorts C1/C2. The mirror pole stays at 30 f0 or more.
     - The tool sizes the mirror pole to 47.3 MHz or more at every corner, counting the mirror node's wiring from the extracted cells of the former sizes. The input pair's transit time adds about half as much excess phase again, and the tool predicts both: -0.77 to -0.82 degrees at 1 MHz through the bias at the process corners, against -0.86 to -0.99 degrees from the ``ota`` bench after extraction (Transconductor cells, section Predicted and measured figures). ``zarif_sizer.predict`` solves the section with finite gain, the doublet, the pair's delay, the node parasitics and the load, and pre-distorts C1 and C2 so that the -90 degree point and f-3dB fall on 1 MHz at tt, 27 C. ``tests/test_predict.py`` holds its Q with finite gain alone to the one-pole hand formula, with unequal gains and capacitors so that a factor of 2 or a swap of the two OTAs fails. The ``f3db`` rows hold after extraction and the trim at every corner and temperature, 983.5 to 1013.1 kHz, at 1007.7 kHz at tt and 27 C. ``zarif-sizer compare`` sets every predicted figure beside the sign-off run's in CI, each with its band (Lowpass block gmc_lpf, section Prediction against extraction).
   * - R5
     - With OTA2 drawn as two copies of one unit there were no separate widths for the gm1/gm2 swap fault to exchange, and swapping the pairs alone could pass.
     - blocks the named fault
     - OTA1 and OTA2 are separate cells with their own sizes, and OTA2 has twice the fingers of OTA1 in every device.
     - ``ota_gm1`` and ``ota_gm2`` have their own entries in the sizes file, and ``tests/test_sizes.py`` fails CI where the committed OTA2 is not OTA1 doubled (R10). The layout plan is tested to double every device, the tail of OTA2 in twice the rows of OTA1's (``tests/test_layout_plan.py``). Both cells pass drc, lvs and pex in ``signoff run``. The ``gm_width_swap`` fault exchanges every finger count of the two cells in the committed sizes, and its build makes the schematics, netlists and layouts again. The ``f3db`` row caught it at all 15 points with 1387 to 1419 kHz, against the tool's prediction of 1415 kHz at tt and 27 C, and ``gm_width_swap_sizes`` saw ``tests/test_sizes.py`` fail on the same patch.
   * - R6
     - A series res_high_po and res_xhigh_po resistor is zero-TC only in simulation, since ngspice does not apply the TC of res_xhigh_po.
     - degrades margin
     - The core resistor is res_high_po alone, and its f0 drift of +3.4 % and -2.9 % is budgeted.
     - The device tables hold res_high_po at the three passive corners and temperatures, with ngspice's TC: -2.7 % at -40 C and +3.2 % at 85 C against 27 C for 20 um of length (Device tables, section Passives). The drift is now measured through the core, whose gm·R rises with temperature and takes up most of the resistor's coefficient. The ``gm1_drift`` row holds gm of OTA1 at -40 and 85 C against 27 C at 0.988 to 1.001 after extraction (Constant-gm bias, section Tracking over temperature). The VCM divider of res_xhigh_po is a ratio of like units, so the coefficient that ngspice leaves out cancels in it. The ``f3db`` rows at -40 and 85 C hold after the 27 C trim, with f-3dB from 983.5 to 1005.2 kHz there (Lowpass block gmc_lpf).
   * - R7
     - An excess noise factor of 2 understates the thermal noise; the kit's models give n near 5 for this OTA, which with 5 pF would use up the noise budget before flicker.
     - degrades margin
     - The budget uses n of 5 and C of 10 pF, about 58 uVrms before layout against 80 uVrms.
     - From the device tables the sized OTAs have n of 2.9 to 3.6, and the predicted thermal output noise from 1 kHz to 1 MHz is at most 42.0 uVrms (ff, 85 C), against 49.7 uVrms for the review's n of 5. ``tests/test_transconductor.py`` holds the tool's integral to (0.78 n1 + 0.22 n2) k T / C within 3 %, and ``tests/test_devices.py`` holds the tables' noise of one pair finger to an ngspice noise run. The ``noise`` rows hold the output noise after extraction and the trim at 30.9 to 46.0 uVrms at every corner and temperature, against 120 uVrms and the design's budget of 60 uVrms, with 9.2 to 11.1 uVrms of flicker, and the prediction lies within 1.8 % of it. ``tests/test_noise_bench.py`` holds the thermal part of the bench at tt and 27 C on the schematic netlists to sqrt((0.78 n1 + 0.22 n2) k T / C) within 15 %, 37.53 against 36.88 uVrms in a run of 25 December 2026, and refuses the hand figure with C doubled or the square root left out (Lowpass block gmc_lpf, section Noise).
   * - R8
     - 40 dB of DC gain needs a mirror near L = 8 um whose pole falls near 2 MHz, and 1.2 V leaves no room for a cascode.
     - degrades margin
     - The gain budget is 31 dB or more at every corner, and the Q loss from finite gain is counted in the f-3dB budget.
     - The tool sizes the pair and mirror lengths for 31.5 dB or more. The ``ota`` bench after extraction gives 32.03 to 32.82 dB for both cells over the five corners and three temperatures, within 0.24 dB of the prediction at the process corners (Transconductor cells, section Predicted and measured figures). ``tests/test_ota_bench.py`` compares the bench gain with gm/(gds2 + gds4) at tt. ``zarif_sizer.predict`` gives the filter's gain at 10 kHz from the OTAs' finite gain, -0.222 to -0.196 dB, and the ``passband_gain`` rows hold after extraction at -0.222 to -0.209 dB at every corner and temperature, and -0.233 to -0.205 dB on the mismatch samples.
   * - S1
     - The amplitude check at 100 kHz used the tail-current term alone (about 0.6 V), while ``vin``, ``v1`` and ``out`` all drive OTA inputs whose common-mode window leaves only about 0.1 V either side of VCM.
     - misses a check
     - The amplitude module has a window bound, the least over those nodes of the room to the window edge over the node gain. The test signal check requires the window bound to cover the 100 mV test amplitude and applies the three-times margin to the tail-current terms only.
     - ``tests/test_amplitude.py`` holds a case just past each limit. With the plan's window estimate of 0.61 to 0.85 V and VCM of 0.75 V the window bound is 99.8 mV, so the check fails there. This is why the window must hold VCM ± 100 mV with 30 mV to spare. The main job now applies the check to the windows of the sized OTAs at ss, -40 C and ff, 85 C: the window bound at the 100 kHz test tone is 179 mV and the tail-current bound 628 mV, and a test signal past the window bound stops the job (``tests/test_cli.py``).
   * - R9
     - Five binary-weighted segments step R linearly from 0.714 to 1.43 of nominal in 31 steps of 0.023, so the gm step at the short end is 3.2 %, past the 3 % of the plan.
     - misses a budget
     - Six segments, ``trim[5:0]``, halve the step.
     - ``bias_gm`` has six segments, each shorted by its own switch. ``tests/test_bias.py`` holds the tool's step budget with cases just met and just missed. The ``trim_step`` row of ``signoff run`` holds the largest change of gm from one code to the next at 3 % or less, and ``trim_monotonic`` holds the least at 0.1 % or more, at every corner and temperature after extraction: 2.61 to 2.77 % and 0.83 to 0.93 % (Constant-gm bias, section Trim).
   * - R10
     - The sizes reader refuses sizes in which OTA2 is not OTA1 doubled. The width-swap patch edits those sizes, so its build stops in the reader and never reaches the f-3dB row, and a crash is no catch.
     - blocks the named fault
     - The doubling rule moves from the reader into a test of the committed sizes, which still fails CI on the swap, so the swapped block is built and judged by f-3dB.
     - The sizes reader takes sizes in which OTA2 is not OTA1 doubled (``tests/test_emit.py``), and ``tests/test_sizes.py`` holds the committed sizes to the rule, with a case for each part and for the swap. The ``gm_width_swap`` fault is built and fails ``spec:f3db``, and ``gm_width_swap_sizes`` fails the test of the sizes (R5).
   * - R11
     - Trimmed at 27 C and held, f0 moved -6.4 % and +2.6 % at -40 and 85 C at tt in the reviewer's runs, the opposite sign in the cold to the resistor's coefficient alone. The core's gm·R drifted with its drain voltage, and an L = 1 um tail copied 10.5 % low at -40 C from a diode 0.2 V above the tail's drain.
     - misses a row
     - Match the drain voltages in the core and between each reference and its tail, and take the f0 temperature term from a simulation of bias and OTAs.
     - Cascodes hold both core devices at one drain voltage, and the reference is a replica of OTA1's tail under a replica of its pair at VCM, so it sees its tail's drain voltage. The tool predicts the core's drain at 88.5 to 140.5 mV and the reference's within 6 mV of the tails' at every corner and temperature, and refuses a design whose core drain falls under 80 mV at any of them. The ``gm1_drift`` row of ``signoff run`` holds gm of OTA1 at -40 and 85 C within 5 % of 27 C at every corner after extraction, and it stayed within 1.2 % (Constant-gm bias, section Tracking over temperature). The ``f3db`` rows hold at -40 and 85 C after the 27 C trim at every corner, where f-3dB moves -0.9 to 0.0 % at -40 C and -1.0 to -0.6 % at 85 C against 27 C (Lowpass block gmc_lpf).
   * - R12
     - gm follows R as R to the power -0.9 near moderate inversion, so R from 0.714 to 1.429 of nominal gives gm of 1.356 to 0.723 at tt, short of 0.70 to 1.40, with only 4 % margin to the 0.750 that ss_rclow needs.
     - misses a row
     - Size the resistor span from the gm(R) of the core, and use the same exponent in the code arithmetic.
     - The tool solves gm of OTA1 through the core from the device tables, finds the exponent 0.944 and spans the string so that gm at codes 0 and 63 is predicted at 0.613 to 0.630 and 1.583 to 1.638 of gm at the nominal code (R14). ``tests/test_bias.py`` holds the code arithmetic to that exponent and refuses a code outside 0 to 63. The ``trim_least`` and ``trim_greatest`` rows of ``signoff run`` hold gm at code 0 at 0.65 or less and at code 63 at 1.52 or more of gm at the nominal code, at every corner and temperature after extraction: 0.613 to 0.628 and 1.586 to 1.638, beyond the plan's 0.70 and 1.40 at both ends (Constant-gm bias, section Trim). The ``trim_code`` and ``f3db`` rows hold at ss_rclow and ff_rchigh after the trim, with codes 20 and 51 and f-3dB from 983.5 to 1013.1 kHz.
   * - R13
     - Tail mismatch sets the gm ratio in weak inversion. With the first-landing tails (4 to 8 um² at L = 1 um) the reviewer's 30 samples at tt gave a sigma of f-3dB of 4 % after the trim, worst +9.3 %, and worst -12.6 % at -40 C after a 27 C trim, while the locked mismatch rows run at 27 C alone.
     - degrades margin
     - Size the tails and their reference for matching, the tail ratio within 2 ± 4 % on 30 samples, and add the project's own f-3dB mismatch rows at -40 and 85 C after the 27 C trim.
     - The tool sizes the tails to L = 4 um with 9 and 18 fingers for a predicted sigma of the tail ratio of 1.12 % (Transconductor cells, section Sizing), and one reference feeds both tails (Constant-gm bias, section Shared reference). ``tests/test_transconductor.py`` holds the predicted sigma to Pelgrom's law with the kit's threshold mismatch of nfet_01v8_lvt, checks that constant against the kit's models, and holds the tail search to the design tail and to a refusal where no tail can match. The ``tail_ratio`` row of ``signoff run`` holds the ratio within 1.92 to 2.08 on 30 samples at tt after extraction, and the samples gave 1.9529 to 2.0650. The locked mismatch rows hold on 30 samples at tt and 27 C, f-3dB from 981.9 to 1048.0 kHz, and the project's rows ``f3db_mismatch_temperature`` and ``passband_gain_mismatch_temperature`` hold the same samples, trimmed at 27 C, at -40 and 85 C, f-3dB from 967.4 to 1073.4 kHz (Lowpass block gmc_lpf).

   * - R14
     - The trim range is short at the passive corners once mismatch is counted. In the review's schematic runs the bias spread f0 with a sigma of 5.5 % before the trim, at ff_rchigh 30 samples needed codes 49 to 62 and at ss_rclow one sample needed code 0. Covering both passive corners at 3 sigma needs 0.655 to 1.50 of nominal gm, and the trim gave 0.667 to 1.42. The locked mismatch rows run at tt alone, so sign-off did not see it.
     - yield loss of a few per cent at the passive corners
     - Size the span from the spread of f0 before the trim, the passive corners at 3 sigma with two codes to spare at each end, with the nominal code in the middle, and add the project's f-3dB and trim code rows on 30 samples at ss_rclow and ff_rchigh.
     - The rows ``f3db_mismatch_passive`` and ``trim_code_mismatch_passive`` of ``signoff run`` hold f-3dB within the specification and the code within 2 to 61 on 30 samples at ss_rclow and ff_rchigh, at -40, 27 and 85 C after extraction. Run on the design before the change (``signoff sim signoff/gmc_lpf.toml ac`` at each passive corner on 25 December 2026), they were met: codes 11 to 26 at ss_rclow and 52 to 60 at ff_rchigh, f-3dB from 944.5 to 1050.3 kHz. The margin rested on a sample draw, since that span of 0.667 to 1.448 of nominal gm left about 2 sigma at ff_rchigh. The tool now predicts the spread from the kit's threshold mismatch and the sensitivity of each device, 4.45 % at tt, and sizes the span to about 0.61 to 1.64 of nominal gm (Constant-gm bias, sections Sizing and Spread of f0 before the trim). ``tests/test_bias.py`` holds the coverage budget with cases just met and just missed, and the two largest sensitivities to ngspice. The sign-off run gave codes 11 to 25 at ss_rclow and 47 to 54 at ff_rchigh, and f-3dB from 961.2 to 1079.1 kHz (Lowpass block gmc_lpf).

   * - R24
     - The trim search set 27 C but kept the run's supply, so a run at 1.164 or 1.236 V trimmed the part again at that supply instead of measuring the part trimmed at 1.2 V. A crossings probe of the extracted block found three of ten corner and supply pairs one code from their 1.2 V code (tt and ss_rclow at 1.236 V, ff_rchigh at 1.164 V).
     - a bench that measures another part than the one trimmed
     - The search sets the nominal 1.2 V as it sets 27 C, and restores the run's supply and temperature before the bench measures.
     - ``benches/trim_search.sp`` reads the run's supply from the source vdd, searches at 1.2 V and 27 C, and restores both (Lowpass block gmc_lpf, section Factory trim). ``tests/test_filter_benches.py`` runs it on an ideal stand-in whose f0 moves 2.2 % over 36 mV, where a search on the run's supply would choose codes 22 and 19 at 1.164 and 1.236 V, and holds the code to the 1.2 V code 20 with the -3 dB point and the supply current measured on the run's supply. On the schematic netlists at ff_rchigh, 27 C and 1.164 V, the same test holds the search's -90 degree frequency to that of the 1.2 V run within 10 ppm, where the supply moved it by 0.4 % on the former design, and requires the gain at 10 kHz to differ from the 1.2 V run's, which it did by 0.019 dB in a run of 25 December 2026. With the line that sets 1.2 V or the line that restores the run's supply removed from the search, four of these tests fail. The locked rows run at 1.2 V, and the sign-off run ended at 15:59 UTC on 25 December 2026 (SIGNOFF PASS) gave the same ranges of code, f-3dB, gain, noise, HD3 and supply current over the corners as the run before the change.
   * - R25
     - The start-up bench held code 39, while the trim chooses 52 at ss with high R and C and 18 at ff with low R and C, which move the core current by about +29 % and -26 %, and the mismatch samples reach codes 10 to 58.
     - a row judged off the part's own point
     - Run the start-up rows at the nominal code and at codes 2 and 61, the ends of the range that the row ``trim_code_mismatch_passive`` allows.
     - The rows ``startup_fast``, ``startup_slow``, ``startup_current`` and ``divider_range`` of ``signoff run`` run at codes 2, 39 and 61 at every corner and temperature after extraction, where the core current at tt and 27 C reads 0.596, 0.989 and 1.616 uA. Every row held at all 45 points, with ``startup_fast`` at 1.0000 (Constant-gm bias, section Start-up). The planted fault ``startup_pull_off`` fell outside ``startup_fast`` at 21 of the 45 points.
   * - R26
     - The trim bits of the ramped copies of the start-up bench sat at the steady supply's level from the start, while the copies' own supplies were still rising.
     - a bench unlike the product
     - The bits of each copy follow that copy's own supply.
     - ``benches/trim_bits.sp`` is a subcircuit that sets each bit at the level of the supply it is given, and each copy of the start-up bench places its own on its own supply. ``tests/test_startup_bench.py`` holds the copy's trim bits and its ``bias_gm`` to the copy's supply port and each copy to a supply of its own, and the bench check of ``tests/test_ota_bench.py`` holds every bench to the shared bits. At code 39 ``startup_fast`` read 0.99538 to 1.00054 before the change and 0.99715 to 1.00054 after it.
   * - R27
     - With OTA2's tail at 9 fingers, drawn at random from the sizes file, the fast-ramp copy of the start-up bench at ss and -40 C read 11.09 times the steady core current and held it for 3 ms, because the VCM divider's res_xhigh_po nodes had settled at thousands of volts and beyond. The kit's model gives the body a negative resistance above about 7 V per um of length, and one numerical excursion during the ramp reached it. The bench printed the figure as if it were a part.
     - a run can settle in a solution that is not physical and still print a figure
     - The start-up bench prints each copy's divider output and the greatest excursion of the divider's nodes past either rail over the run, and a row holds it within 0.1 V, so that such a solution voids the run.
     - The row ``divider_range`` of ``signoff run`` holds the greatest excursion at 0.1 V or less at every corner, temperature and code after extraction, and read 0 V at all 45 points. The layout labels the divider's inner nodes so that the extracted netlist names them (Constant-gm bias, section Layout). ``tests/test_startup_bench.py`` reads known excursions of stand-in dividers, one just past the limit, takes the greatest in both orders, and prints no figure where a node is missing. The 9-finger case was run again outside CI: with the views and bench of before the change and the divider measurement added, it read 11.089 with an excursion of 5.84e8 V, and with the views and bench of this change it read 0.99878 to 1.00076 with 0 V at all 45 points of corner, temperature and code (Constant-gm bias, section Start-up).
   * - R28
     - The device tables, interpolated in the logarithm of the current between gate steps of 25 mV, drain points of 0.025 to 1.2 V and body points 0.3 V apart, lay up to 7.1 % from ngspice in gm inside the region where the devices of the former design operate, worst at the reference cascode of ``bias_gm`` at 36 mV of drain voltage at ff and 85 C.
     - a design sized on figures several per cent off
     - A finer grid, with gate steps of 12.5 mV from 0.25 to 0.7 V, drain steps of 5 mV up to 75 mV and more points up to 0.6 V, and body points 0.1 V apart. The tool then sized another design (Device tables, section Transistors).
     - ``tests/test_table_accuracy.py`` draws points with a fixed seed inside each sized device's region at every corner and temperature and holds the tables' current and gm within 1 % of ngspice there (Device tables, section Checks). The design sized on the finer grid passed ``signoff run``.
   * - R29
     - Sized from the coverage of the corners alone, the trim range of the design on the finer grid gave gm at code 0 of up to 0.659 of the nominal and at code 63 of 1.475 after extraction, past the project's rows of 0.65 and 1.52.
     - misses a row
     - The tool widens the range until gm at code 0 is at most 0.63 and at code 63 at least 1.56 of the nominal at every corner and temperature, and refuses a design that misses either.
     - ``tests/test_bias.py`` holds both budgets with cases just met and just missed, and a wider budget that widens the range. The rows ``trim_least`` and ``trim_greatest`` of ``signoff run`` hold after extraction (Constant-gm bias, section Trim).
   * - R30
     - Under the trapezoidal rule the started copy of the start-up bench kept its core's drain node toggling by a few microvolts from one time step to the next, which read as a core current 2.9 % above and below the steady copy's at ss_rclow, code 2 and -40 C, and failed ``startup_fast`` on a core that had started.
     - a row failed by the integration method
     - The start-up bench integrates with Gear's method, which damps the toggling.
     - The start-up rows of ``signoff run`` hold at all 45 points of corner, temperature and code, and the planted fault ``startup_pull_off`` is still caught (Constant-gm bias, section Start-up).
   * - R31
     - The HD3 prediction took the tanh of each pair alone and lay 4.9 to 11.1 dB above the extracted figure of the former design, because the output conductance of each OTA's mirror output device, which falls steeply with its drain voltage, adds a cubic that partly cancels the pair's.
     - a prediction outside its band
     - ``zarif_sizer.distortion`` predicts HD3 from each OTA's large-signal current in its differential input, input common mode and output voltage, with the phases of every term.
     - ``zarif-sizer compare`` holds HD3 within 3 dB at 13 of the 15 points. At ss and ss_rclow at -40 C, where the two terms cancel to -80.0 and -78.6 dB, it lies 4.9 and 3.6 dB off and stands in ``signoff/pending`` (Lowpass block gmc_lpf, sections Prediction against extraction and Distortion).
