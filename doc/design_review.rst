Design review findings
======================

The plan of hadtsense was reviewed against the specification before any design work, by cases
worked by hand from the kit's model parameters. A second reading of the plan added the cases
C1 to C3. A review of the first circuit found D1 to D6, a fresh reading of the saturated-tail core
(with simulations of its own) found K1 to K5, one of the two-level offset DAC found the E rows,
and the model bench's runs found F1.
The table keeps each finding with its failing case, its severity, the fix that the design
carries and the test or run that covers it. "Not yet run" means that the covering test is not
built yet, and the row then also stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A straight V_num of 0.35 V + 2.5 mV/K over res_high_po bows by -3.5 to +1.7 C about its
       best-fit line and reads -7.9 C at -40 C after the 30/110 C trim.
     - Blocks the design
     - V_num is made convex by running the pairs in moderate inversion. A hand model
       (``make curvature``) with the kit's TC1 and TC2 sets the inversion level, and the poly
       type is chosen by simulation (``make poly-study``, result in the core design note).
     - nonlinearity row at every corner (core_linearity bench, schematic), poly study
   * - R2
     - A fixed dead time of 20 ns reads -1.55 C at -40 C after trim, about 0.077 C for each ns.
     - Misses trim_error
     - The OTA and the pulse stage are biased from copies of I_core, so their delays scale as
       1/I_osc. The fixed gate delay t_f is held to 4 ns and its nominal value is frozen.
     - oscillation bench prints t_f_ns at every corner (CI run, schematic: 2.33 ns at tt, 3.51 ns
       at slow, 1.75 ns at fast). trim_error: model bench in the CI run, missed at tt (2.54 C) and fast (6.65 C), met at slow (0.94 C), on the pending list.
   * - R3
     - With a dead time, f is not proportional to the gain ratio, so a part read at
       mid gain has its T_0 picked 1.1 to 1.4 C wrong.
     - Misses trim_error
     - The tester's ratio is formed from charge times P = 1/f - t_fn (``hadtsense.trim``), which
       take off the fixed gate delay. The delays biased from I_core stay in P (F1).
     - tests/test_trim.py and tests/test_trim_bench.py (a part needing 1.1 times the gain).
       tests/test_tester.py trims model parts needing 0.65 and 1.5 times the nominal gain to
       within 0.034 C at 30 and 110 C. trim_error: model bench in the CI run, missed at tt (2.54 C) and fast (6.65 C), met at slow (0.94 C), on the pending list.
   * - R4
     - A 1 ms edge count moves the ratio by up to 0.16 % a count, which moves the -40 C reading
       by 0.4 C, and a wrong reading went undetected.
     - Margin risk
     - Reciprocal counting, a ratio that is not monotonic in the code is read again once and
       then rejected, a missing or garbled reading rejects the part.
     - The offset search refuses a ratio that turns (tests/test_trim.py). The tester procedure
       (production trim note) and tests/test_tester.py on model parts: a tick off grows the
       trimmed error by at most 0.029 C, a missing or garbled reading rejects the part, and a
       count one period off grows it by up to 0.45 C and cannot be detected (listed miss).
   * - R5
     - A plain binary gain mirror has gaps of 2 to 6 LSB at its carries, and matching its
       legs well enough would need about 300 pF of gate, which fails the start-up row.
     - Misses gain_step and startup
     - Segmented gain: coarse binary unit legs and a fine binary sub-DAC spanning about two
       unit legs, so a carry error leaves overlap, never a gap.
     - gain_step row across every coarse carry, 16 seeds at three corners (trim bench), and
       the startup row (met, 33.2 us at fast, -40 C). The trim bench with the saturated-tail
       core gives gain_step_c of 0.216 to 0.233 C over 16 samples at tt, slow and fast
       (schematic).
   * - R6
     - A PMOS-input OTA cannot pull above its tail node (0.85 to 0.95 V at fast, 1.98 V, 125 C),
       while a balanced inverter switches at 0.9 to 1.0 V, so the oscillator can stall.
     - Blocks the design at the fast corner
     - The OTA output rises at the crossing and the inverter after it is skewed with a strong
       NMOS, so its threshold lies inside the OTA's swing.
     - oscillation bench prints both swing margins at every corner (CI run, schematic: at least
       0.388 V above and 0.658 V below, both at fast). Crossing runs: not yet run.
   * - R7
     - A supply error reads as delta (T - T_0), so the plan's 0.40 % for 0.18 V reads 0.94 C at
       125 C, and M7's drain followed VDD one for one.
     - Misses trim_error
     - 0.26 % for 0.18 V at 125 C, M7 gets its own cascode, the headroom is stacked at slow,
       125 C and 1.62 V.
     - supply_error row at every corner (CI run, schematic: 0.30 C at tt, 0.65 C at slow, and at
       fast a run refused for a runt output pulse, 0.91 C without it). Supply run at 125 C
       among the crossings (ff, 125 C, 1.62 to 1.98 V, slope from 125 to 135 C, ``signoff sim
       benches/crossings.toml supply --corner ff_hot_low --at warm=135``, schematic, present
       circuit): 0.880 C, pulse_errors 0. trim_error at the fast corner: 6.65 C in the CI run (model bench), on the pending list.
   * - R8
     - A trim bench of whole-circuit readings needs about 14 transients a sample, and the whole
       CI run came to about 81 minutes on 8 cores.
     - Blocks the design
     - Trim ranges and steps come from DC operating points over codes, with one oscillator
       transient a sample.
     - Measured CPU time of every bench in the bench time note, and the CI time of every run.
       The first whole run took 62 minutes on 8 cores. The run of the present circuit took 9
       minutes 23 seconds on 8 cores and 69.6 CPU minutes (D6).
   * - R9
     - The fast corner's frequency at 27 C lies at 1.39 to 1.41 MHz against a window that ended
       at 1.4 MHz.
     - Margin risk
     - The window is the gain trim's capture range, 0.65 to 1.5 MHz, the gain range was
       widened to match and the typical part is centred at 0.97 to 1.0 MHz.
     - frequency_corners at every corner and the gain_range row
   * - C1
     - One oscillator transient a sample, at one temperature, cannot separate the OTA's delay
       term from t_f nor show it change with temperature. With that term at 5 % of the period at
       30 C, -40 C reads about -0.8 C wrong after the two-point trim and no row reports it.
     - Misses trim_error
     - The model bench simulates the oscillator alone at -40, 30, 110 and 125 C at each corner,
       fed with the core current of that temperature, and the model takes the period from those
       runs (rule in the model note).
     - Model bench (16 samples at tt, slow and fast, extracted core): its charge term of the
       two-point error at the worst temperature is -0.06 to 0.19 C at tt, up to -1.05 C at slow
       and 2.0 to 2.9 C at fast. trim_error is missed at tt and fast (model note, on the pending
       list).
   * - C2
     - A model bench that trims and reads at the corner's own supply cancels the supply term.
       A 0.6 % change between 1.8 and 1.98 V reads 1.4 C at 125 C and would not be seen.
     - Misses trim_error
     - The bench simulates the blocks at 1.8 V for the tester's readings and again at the
       corner's supply for the error, with the codes kept (rule in the model note).
     - Model bench: supply_shift_c at 125 C of -0.60 to -0.44 C at slow and -0.40 to 0.87 C at
       fast, and a supply term of -0.71 to -0.38 C in the slow error, which sets the worst
       temperature of most slow samples (model note)
   * - C3
     - A 20 nA minimum on every gain leg at -40 C makes the smallest fine step about 1.5 % of f,
       3.4 C at 125 C against the 0.3 C step limit.
     - Misses gain_step
     - The minimum was dropped for the fine legs. Fine bits 0 to 2 are series stacks of 64, 32
       and 16 unit devices and bits 3 to 6 are parallel stacks of eight, all on the coarse legs'
       gate. The off legs leak 22 pA at tt and 128 pA at ff (0.005 % of the oscillator current)
       at 125 C and code 0, from an operating point of the mirror at 1.8 V.
     - gain_step row at every corner (trim bench), and the trim bench's gain_leak_pct (up to
       0.015 % at fast in 16 samples with the saturated-tail core, schematic)
   * - D1
     - In the first pulse stage the switch followed set_n before the latch had committed, and the
       timer re-armed while set_n was still low, so FOUT gave second and partial pulses.
     - Blocks the design
     - The comparator commits done_n through an AOI gate, the switch driver acts on done_n and
       holds dis until set_n is released, and the timer is reset only through dis_n (design
       failures).
     - pulse_errors on the 2.5 ns step (schematic): 0 in the oscillation, supply and start-up
       benches at tt, slow and fast and at ff, 1.62 V, 125 C, and in the oscillation bench at the
       other three crossings. No reading was refused (bench time note and design failures). A
       non-zero count now refuses the bench's reading, so it fails its row in CI.
   * - D2
     - With the pair tails in triode, V_TB reached V_PTAT with a gain of about 0.2, so all 256
       codes moved T_0 by about 2.7 C against an untrimmed spread of -215.6 to -194.6 C, and the
       tester rejected 47 of 48 samples.
     - Blocks four trim rows
     - The saturated-tail core with a boost current (core design note), read by a fresh reviewer
       first (K1 to K5 below), and a two-level offset DAC of 0.28 mV a code (offset DAC review,
       E rows below). The ratio moves strictly monotonically with the code in every sample, since
       the trim bench refuses it otherwise.
     - offset_range and offset_step at every corner with 16 samples (trim bench, CI run,
       schematic)
   * - D3
     - At code 0 the mirror held 16 base units and a fine step of 1/64 unit, a gap
       of 0.091 % of I_osc, which reads 0.30 to 0.318 C at 125 C against 0.3 C.
     - Misses gain_step
     - A base of 18 units, coarse groups and fine bits that fall short of binary at every carry
       and a finest step of about 1/1470 of the output at code 0 (gain mirror design note).
     - gain_step and gain_range at every corner with 16 samples, trim bench with the
       saturated-tail core (schematic): 0.221 to 0.227 C and at least 1324 codes at tt, 0.225 to
       0.233 C and 561 codes at slow, 0.216 to 0.223 C and 75 codes at fast.
   * - D4
     - The 10 ns step read the tt frequency 0.18 % high, and the supply figure rested on step
       errors being equal at three supplies.
     - Risks supply_error
     - Whole-circuit benches start from operating points on a 2.5 ns step, and every transient
       figure is rerun on 0.625 ns.
     - Convergence tables in the bench time note (schematic, on the core before the eight-branch
       bias, and again with the extracted core at tt and the corners of least margin)
   * - D5
     - At T_0n = -204.65 C every error that scales f reads as a share of T - T_0, and at the fast
       corner the bow, the supply term, DAC leakage and half steps added up to about 2 C with
       nothing left for mismatch.
     - Misses trim_error
     - The DAC leakage residue fell to 0.06 to 0.10 mV at 125 C (K5), the supply term of I_core at
       125 C to 0.135 % at tt (K2), and T_0n and t_fn were frozen again from the new core at tt
       (-205.66 C, 1.66 ns). The slope was not raised toward the plan's T_0.
     - Model bench at every corner with the error split into supply, charge, mirror and core
       terms (model note). trim_error is met at slow (0.94 C in the CI run) and missed at tt (2.54 C) and fast
       (6.65 C, and one sample needs offset code 281.8), mostly from the mirror's ratio over
       temperature (on the pending list).
   * - D6
     - A whole CI run took 279 CPU minutes, over 140 minutes on 2 cores.
     - Blocks landing
     - Shorter oscillation and supply runs from operating points, and a start-up run that ends
       once the output has settled.
     - The measured CI run in the bench time note: 9 minutes 37 seconds on 8 cores and 67.6 CPU
       minutes with the extracted core in every bench and both planted faults, longest run 181 s
   * - K1
     - The saturated-tail core's curvature balance held at tt, slow and fast (0.350 and 0.489 C)
       but not at the crossings: 0.92 C at ss, 1.62 V, -40 C, 2.08 C at ff, 1.62 V, 125 C, 1.77 C
       at ss with low passives and 3.13 C at ff with high passives.
     - Blocks the design
     - Three recorded attempts (design failures, "Curvature balance held only at the sign-off
       corners") brought the crossings to 0.79, 1.84, 1.63 and 2.91 C. A convex term that follows
       the pairs' current density is still needed.
     - core_linearity at the four crossings (crossing configuration, schematic). Stays on the
       pending list with its best figure.
   * - K2
     - I_core moved 1.56 % over 1.62 to 1.98 V at tt in the reviewer's run, against 0.28 % for the
       first circuit.
     - Misses trim_error
     - The sink that feeds the PMOS cascode bias diode got an LVT cascode from V_PTAT and the
       diode narrowed to w=3.6. I_core then moves 0.135 % at tt and 0.172 % at ff with low
       resistors at 125 C (core with DAC and mirror load, schematic). The reviewer's 1.56 % was
       not reproduced.
     - supply_error at every corner (supply bench, CI run); the supply term at 125 C from the
       supply bench at tt run at 125 C (0.200 %, over the 0.18 % budget)
   * - K3
     - A 0.5 mV string step moved the reading by 0.36 to 0.39 C a code, and the untrimmed
       samples needed codes 24 to 64.
     - Misses offset_step
     - A two-level DAC of 0.28 mV a code gives 0.198 to 0.237 C a code in 48 samples at tt, slow
       and fast, and every sample's untrimmed code lies within 104.5 to 241.7 (trim bench,
       schematic, see E1).
     - offset_step and offset_range at every corner with 16 samples (trim bench, CI run)
   * - K4
     - The PMOS cascode bias devices XMPCC, XMPC and XMPRC left saturation at ff, 1.62 V, 125 C.
     - Margin
     - XMPCC was removed and XMPC is uncascoded. XMPRC keeps 8 to 11 mV over its saturation
       voltage at ff, 125 C, 1.62 V at both ends of the DAC range (operating points, schematic).
     - Operating points at ff, 1.62 V, 125 C (development run, not a CI bench)
   * - K5
     - The string DAC's leakage residue at ff, 125 C was 0.36 to 0.43 mV against 0.25 mV.
     - Misses trim_error
     - The two-level DAC has 90 switches in place of 510. Its residue at 125 C is 0.06 to
       0.13 mV over all codes at tt, ss and ff (operating points of the DAC, schematic, E3).
     - Operating points of the DAC at 125 C (development run); trim_error: missed at fast in the CI run (6.65 C, model bench), on the pending list
   * - E1
     - The untrimmed codes of a second seed's samples ran from 73 to 270 at tt, 104 to 287 at slow
       and 100 to 322 at fast (trim bench, 4 samples a corner, seed 2), so offset_range is missed
       at every corner. The spread comes from the core (sigma of T_0 about 13 C), while the DAC
       moves the mid code by about 1.5 codes in a mismatch sample.
     - Misses offset_range
     - The core's NMOS bias became eight parallel branches and the boost reference four, which
       cut the sigma of T_0 from about 7 to about 4 C (third recorded attempt, design failures),
       the top fine unit was shortened (E2) and the step raised to 0.28 mV. The 48 samples of the
       seed that CI uses need codes 104.5 to 241.7, at least 13.3 codes inside the range, short
       of the aim of 16 codes at each end (trim bench, schematic). A second seed was not run on
       the final circuit.
     - offset_range at every corner with 16 samples (trim bench, CI run)
   * - E2
     - The fine string's current runs through both coarse switch trees, so every coarse carry
       stepped 1.20 to 1.24 times the mean step (0.28 to 0.32 mV against 0.25 mV), and the
       carries set offset_step.
     - Margin
     - The top unit of the fine string is shortened by the trees' on-resistance (7.5 kohm). The
       nominal offset_step at tt fell from 0.22 to 0.198 C (trim bench, no mismatch, schematic).
     - offset_step at every corner with 16 samples (trim bench, CI run)
   * - E3
     - The DAC's leakage residue was quoted at mid code against a -40/27 C line. Against the
       30/110 C trim line over all codes it is 0.06 to 0.13 mV at 125 C at tt, ss and ff with low,
       nominal and high resistors, worst at fine taps 7 to 9.
     - Margin
     - None needed, since it stays under 0.25 mV. The core design note quotes the residue over
       all codes.
     - DAC-only operating points over all codes (development runs, schematic), not a CI bench
   * - E4
     - The two-level DAC's 106 transistors still cost about 40 % of a 5 us whole-circuit
       transient (15 to 18 CPU s with the DAC, 10 s with V_TB from a source).
     - Margin on CI time
     - None needed. The whole CI run takes 67.6 CPU minutes against 150, and its longest run
       181 s.
     - CPU time of the CI run (bench time note)
   * - F1
     - The offset ratio moves 12.1 to 21.2 offset codes from gain code 0 to 4095, and fast
       sample 8 needs offset code 281.8.
     - Misses trim_error, offset_range
     - None, documents corrected.
     - whole-circuit transients (tt, slow, fast), model bench (CI run)
