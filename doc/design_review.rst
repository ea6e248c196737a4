Design Review Findings
======================

1 Findings
----------

The architecture of the converter was reviewed before design by reading and
hand calculation, and again later in a second pass. The table below keeps every
finding with its failing case, its severity, the change made, and the bench
or run that shows the change at work. Figures are from the schematic unless
a row says otherwise.

The figures that a fix rests on are held at every corner by the project's
own rows in the sign-off configuration, beside the specification's:
r1_booster_margin, r2_reset_tau, r2_icell_drop, r3_frac_100,
r4_ota_headroom, r6_itest_iref (tt only), r7_sum_leak, c1_noise_100n,
c1_noise_100u, c3_we_error_100n, c3_we_error_100u, mirror_systematic,
comparator_resolves and comparator_delay, and those of the second review
in section 2. The C2 offset run is a make target outside CI for its CPU
time. Figures in this section were renewed from the sign-off run named in
section 2 where a row holds them; the others say which run made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - slow_cold, 2 uA: a pfet_01v8 input cascode needs its gate at 0.13 to
       0.21 V, which a one-stage booster cannot reach; the loop rails.
     - high
     - pfet_01v8_lvt cascode, two-stage booster
     - rgc_op at tt, slow_cold and fast_hot: booster 0.50 V or more from
       either rail, SENSE within 0.07 mV of VWE; rgc_ac phase margin 75.8 deg
       or more (row rgc_phase_margin); crossings ff 1.62 V 125 C and
       ss 1.98 V -40 C run once outside CI (rgc notes)
   * - R2
     - slow_cold: switches at 1.0 V are barely on; a W/L 13 pfet reset gives
       a 0.45 us time constant and residue carries over.
     - high
     - pfet_01v8_lvt switches with wells at VCM, nfet only for IREF2,
       RST_INT W = 30 with a half-size dummy
     - switches_tran: rst_tau_ns 8.1 to 13.2 over the four corners; icell_drop_mv 4.6 to 5.8
       (rows r2_reset_tau, r2_icell_drop). Codes in both orders: make
       orders, section 3
   * - R3
     - tt: the integrator's delay at 5 MHz moves every code by 1.3 LSB.
     - high
     - OTA loop GBW 22.8 MHz or more at every corner; total delay budget
       0.35 period
     - ota_ac gbw_mhz; conv frac_100 127.69 to 127.90 over the five corners (row
       r3_frac_100). The model carries the delay as its GBW lag, switch
       delays and comparator lag, all measured at the corner, and its
       codes equal the transistor codes at every corner (model rows)
   * - R4
     - slow_cold: pfet_01v8 loads leave the OTA and preamplifier input pairs
       0 to 0.1 V of VDS.
     - medium
     - pfet_01v8_lvt loads and second stage
     - ota_ac headroom_mv 90.7 or more (row r4_ota_headroom). The folded-cascode
       OTA restored the 70 dB budget: its DC gain at 0.25 V out is 78.2 dB
       or more at every corner and crossing (OTA notes, section 2), against
       58.6 dB at fast_hot before; make transfer finds the counts within
       0.0016 count of a straight line (runs, section 6)
   * - R5
     - tt, 100 nF: stepping ICELL inside one run misses up to 47 LSB.
     - high
     - every conversion from its own operating point; no bench steps ICELL
     - conv runs three converters side by side, each at a constant current.
       100 uF against 100 nF: make conv-100u, section 3
   * - R6
     - tt: IREF near 0.45 V and ITEST near 1.0 V; 50 MOhm sources differ
       by 1 %.
     - medium
     - identical IREF and ITEST bench sources of 2 GOhm
     - testmode itest_iref_pct -0.028 at tt (row r6_itest_iref);
       ratio_error_pct -0.078 (row testmode_ratio, extracted core)
   * - R7
     - fast_hot: switch junctions on SUM leak 40 to 80 pA.
     - low
     - budget of 0.1 nA
     - switches_tran leak_na 0.024 or less (row r7_sum_leak); switches_leak
       with full scale across the reset switch 0.076 at fast_hot_1v62 (row
       r7_sum_leak_fs). The conv offset at fast_hot against tt: make
       conv-100u, section 3
   * - R8
     - one 8 uA conversion leaves 0.74 V on C_INT; a 4-period reset then
       gives OVR, OVR and 194.
     - high
     - 32-period reset after OVR, RST_N, START or a mode change; RST_INT
       closed while idle
     - in the sequencer; the 8 uA then 1 uA conversion on transistors:
       make overrange, section 3
   * - R9
     - zero current with a positive offset reads 255 with OVR.
     - high
     - decisions before REF_EN acts are ignored; the count clamps at zero
     - seq_sim (row seq_bench): 0 A with comparator offsets of -3, -0.5,
       +0.5 and +3 LSB reads 0, 0, at most 2 and at most 4, with OVR low
   * - R10
     - a discharged cell never reaches VWE after power-up.
     - medium
     - precharge switch from VWE to WE, closed by WE_PRE (a pfet_01v8
       since F3)
     - startup: WE within 0.08 mV of VWE at release at 100 nF and 100 uF,
       at the five corners (rows c3_we_error_100n and c3_we_error_100u)
   * - C1
     - C_CELL 100 uF: the cell capacitance makes the cascode source an AC
       ground, so booster noise reaches ICELL as gm x A x en, tens of LSB.
     - high
     - 5 kOhm res_high_po between WE and the sensed node; WE then sits
       I x 5.1 kOhm above VWE
     - rgc_noise: 63 and 209 LSB rms at 100 nF and 100 uF without the
       resistor (scratch run), 0.41 to 0.68 LSB with it, at the five
       corners (.noise estimate)
   * - C2
     - random OTA and preamplifier offset of about 2 mV sigma is over one
       count, and spoils the test-mode ratio and the lowest codes.
     - high
     - auto-zero of both comparator preamplifier stages while RST_INT is
       high, with the first stage on VOUT against VCM, so the OTA's offset is
       stored as well
     - offset_mc at tt over 30 fixed seeds: 4.26 LSB sigma before, 0.28 LSB
       sigma after with the first comparator (make offset-mc, outside CI
       because of its CPU time); the rest is the latch's own offset. With
       the present comparator 0.57 LSB sigma (make offset-mc at f16016f;
       comparator notes, section 3)
   * - C3
     - 100 uF cell at 0 V and a short RST_N: WE is not precharged and the
       converter reads 0 for minutes.
     - high
     - precharge switch; RST_N low with TEST high for at least
       14 (R_pre + R_VWE) C_CELL (F3, F17)
     - startup at 100 nF and 100 uF from 0 V with that low time (rows
       c3_we_error_100n and c3_we_error_100u)
   * - C4
     - a 50 ns logic reset connected a charged cell to VWE; the exchanged
       charge returns only through 5 kOhm x C_CELL and the next conversions
       read up to 2 % low.
     - high
     - the precharge switch closes only while RST_N is low with TEST high
       (F17; it first closed after 32 periods of RST_N low)
     - conv at every corner: the 50 ns reset before the conversions leaves
       the codes of section 2; seq_sim checks WE_PRE

2 Review of the First Cut
-------------------------

The first cut was reviewed by reading its netlists, decks and tests and by
runs on copies, and a fourth corner was added to the locked limits
(fast_hot_1v62: ff, 1.62 V, 125 C, low R and C), at which it failed. The
table below keeps each finding with its failing case, the fix and the
bench or run that covers it. Rows named in the last column are held at
every corner in the sign-off configuration. Figures are from the schematic
blocks with the drawn waffle core extracted, from the sign-off run named
in the README, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F0
     - fast_hot_1v62: codes 32, 126 and 220, gain error -1.51 % FS,
       test-mode ratio +1.88 %. The comparator's stored offset leaked away
       (F1) and the precharge switch leaked (F3).
     - high
     - F1 and F3
     - every row of the specification at fast_hot_1v62: codes 32, 128
       and 224, gain error -0.21 % FS, 0 uA reads 0; the test-mode ratio,
       a row at tt, is -0.078 %
   * - F1
     - ff, 1.62 V, 125 C: the pfet_01v8_lvt halves of the auto-zero
       transmission gates conduct while the saturated preamplifier lifts
       the held nodes to 0.12 to 0.37 V below VDDA; after a full-scale
       conversion the trip point moved by -4.1 LSB there and -1.4 LSB at
       ss, 1.62 V, 125 C.
     - high
     - held nodes auto-zeroed to VAZ = 0.8 VCM through nfet switches
       alone, which stay off for any held node above 0.3 V
     - comparator_hold, a 1024-period full-scale hold against a 16-period
       one (row f1_hold_drift, 0.1 LSB): -0.038 to -0.058 LSB over the
       five corners
   * - F2
     - ss, 1.62 V, 125 C: after a 1.15 V input the second stage sat at
       the rail until 4 ns before the decision, and 0.2 mV decisions came
       out wrong.
     - medium
     - cross-coupled loads of both preamplifier stages cut from 0.6 to 0.4
       of the diode
     - comparator_tran at the five corners and three other crossings:
       resolves 1, delay 1.03 to 2.36 ns (sign-off run; make crossings,
       Crossings Beyond the Locked Corners)
   * - F3
     - ff, 1.62 V, 125 C: the lvt precharge switch, gate at VDDA, passes
       2.5 nA across the I x 5.1 kOhm between WE and VWE, -0.12 % of gain.
     - medium
     - pfet_01v8 precharge switch (W/L 333); RST_N low with TEST high for
       14 (R_pre + R_VWE) C_CELL, because at 1.62 V the switch first
       charges the cell in saturation
     - rgc_op icell_error_pa 194 at fast_hot_1v62 (0.01 % of full
       scale); startup rows c3_we_error_100n and c3_we_error_100u
   * - F4
     - testmode computed I(ITEST) as 1 uA plus a leak, so a wrong ITEST
       moved the ratio error by half and r6_itest_iref not at all.
     - medium
     - every bench current read from an ammeter or the source's own
       current
     - tests: a 1 % higher ITEST moves itest_iref_pct by exactly 1 %; a
       transistor run at tt moved it from -0.028 % to 0.971 %
   * - F5
     - tt: the 2 uA steering step pulled SUM and VOUT down by 6.4 mV, and
       at the first decision (T/2 after REF_EN) VOUT still lagged the
       ideal ramp by half a period, so 0 uA read 1.
     - high
     - folded-cascode OTA with a strong output stage (GBW 72 to 123 MHz);
       lag at the first decision 0.10 to 0.17 period
     - integrator_step (row f5_first_decision, 0.2 period); zero bench at
       every corner (rows f5_zero_code, f5_zero_overrange); first and last
       codes and overrange in make range (Transistor Runs Outside CI)
   * - F6
     - the comparison mirror was a 2 x 3 array that shared only the
       centroid and peaked at 150 degrees.
     - medium
     - cross-coupled quads of equal gate area, current and overdrive
     - test of the gradient code: 45 degree peak at a small gradient;
       waffle_gradient 0.230 at 1 mV/um (gradient notes)
   * - F7
     - ota_ac and the input benches loaded their block with stand-ins.
     - medium
     - ota_ac loads VOUT with the comparator and the switches block; the
       input benches load ICELL with the switches block; wire estimates
       inside the OTA (X, NZ), the comparator (latch, plates) and the input
       (GATE)
     - ota_ac, rgc_ac, rgc_op, rgc_noise, startup
   * - F8
     - the logic interface was the same at every corner, and CMP drove an
       ideal bridge.
     - medium
     - the kit's dfxtp_1 flops and buf_1 buffers at transistor level
       between the sequencer and the macro; CMP loaded by a dfxtp_1
     - conv, testmode, zero, comparator_tran, offset_mc (Conversion Bench
       and Sequencer, section 1.1)
   * - F9
     - four deliberate slips in the measurement code passed the tests,
       and a test skipped without ngspice.
     - medium
     - measurement tests for every deck; a missing tool fails
     - make pytest, 215 tests in tests/, among them those of every
       deck's measurement lines
   * - F10
     - .ci/run installed only numpy and pytest.
     - low
     - apt packages and the project's Python imports installed when
       missing; every tool of the image checked, d_cosim with Icarus by a
       one-wire run
     - make deps, .ci/run
   * - F11
     - comments disagreed with the netlist (comparator plates, OTA XM5,
       the island's W).
     - low
     - comparator plates moved to the driven side; the OTA redrawn; the
       island is four side gates of W = 5
     - reading
   * - F12
     - the README named no run; the supply current held the bench
       currents; bench times were stale; decks lacked the banner.
     - low
     - bench currents drawn from a rail of their own; records renewed
     - README, Bench CPU Times
   * - F13
     - decks that set ``.param vdd=1.8`` themselves (switches_tran, the
       input benches, startup) replaced the corner's supply, so their
       slow_cold figures were at 1.8 V.
     - high
     - the decks take vdd from the corner; the precharge time was then
       found short at 1.62 V (F3)
     - every row of those benches at slow_cold and fast_hot_1v62
   * - F14
     - the held nodes float for hundreds of periods while the latch kicks
       them in every one, and at ngspice's default tolerances their charge
       is not conserved: conv read codes 33, 130 and 226 at fast_hot from
       fractional counts of 31.9, 127.7 and 223.5, and the hold drift read
       -0.30 LSB.
     - high
     - the latch regenerates only while REF_EN is high (DEN), which
       removes the kicks outside DEINT and cuts conv's CPU time by 44 %.
       comparator_hold runs at gear, reltol 1e-5 and chgtol 1e-17, where
       its figure has converged to 0.01 LSB. conv stays at the default
       tolerances: at reltol 1e-4 it read 32, 128 and 224 at fast_hot and
       tt but took 26.6 CPU-minutes a corner against 10.7
     - conv at fast_hot in the sign-off: codes 32, 128 and 225 from
       fractional counts 31.91, 127.70 and 223.49, within the limits. At
       the default tolerances make range read the 255 LSB conversion at
       fast_hot as 255 with OVR, and at reltol 1e-4 as 255 without it, so
       make range runs at reltol 1e-4 (conversion notes, 2.8; runs,
       section 2)
   * - F15
     - comparator_tran's kickback figure used maximum(a, b), which reads
       only its first argument, and several decks printed a stale value
       when a run failed.
     - low
     - max(); failed runs print no figure or 99
     - measurement tests
   * - F16
     - ff, 1.98 V, 125 C with high R and C (a crossing): the mirror's
       drains sat 0.25 V up on the bias drop of high-R res_high_po while
       the waffle's VGS fell to 0.31 V, so the input cascode had 64 mV of
       VDS, the ratio error rose to 0.20 % and conv's fractional count at
       1 uA read 127.593, below the own row r3_frac_100.
     - medium
     - bias drop cut from 40 to 33 kOhm (XRS L = 36): the worst ratio
       error over the four corners and four crossings fell from 0.20 to
       0.13 %, at the cost of about 0.01 % at the locked corners
     - fast_hot_rc_high kept as the fifth corner of the sign-off, where
       r3_frac_100 and mirror_systematic now hold it: 127.69 counts and 0.130 %; make
       crossings, Crossings Beyond the Locked Corners
   * - F17
     - power-up with RST_N low from the first instant: the 32 flops that
       delayed WE_PRE after RST_N fell hold no known state, so WE_PRE was
       unknown for 32 periods in Icarus and could close at once or not at
       all in silicon, and the reset test fails on it.
     - medium
     - WE_PRE is RST_N low AND TEST high, a gate of two pins, known from
       the first instant with or without CLK. A logic reset with TEST low
       never closes the switch (C4), and a precharge holds TEST high
       through the RST_N low time (C3).
     - seq_sim: unknown_outputs (the reset test) and its WE_PRE checks;
       the startup rows drive WE_PRE as the gate does
   * - F18
     - the stock flow on the sequencer: CMP drove the enables of the ten
       code flops, found and REF_EN through a gate, a buffer and a mux per
       bit, with 0.215 ns of setup slack at the slow corner. A decision that
       the latch finishes late could meet setup at some of those flops and
       miss it at others, and leave a code of mixed bits.
     - medium
     - one decision flop on CMP, read by every other register; the code is
       the count less one, and REF_EN stays high one period longer
     - seq_sim (REF_EN high exactly code + 2 periods, every code check);
       seq_flow slack at both corners; the conv and model codes

3 Open Runs of the First Review
-------------------------------

The runs that the first review asked for are make targets outside CI.
Their records, with the commands and netlist state, are in Transistor
Runs Outside CI. The table below gives their results.

.. list-table::
   :header-rows: 1
   :widths: 14 30 40 16

   * - Run
     - Question
     - Result
     - Record
   * - R2, make orders
     - does a conversion carry into the next?
     - no: the second of two conversions moved by at most 0.0012 count at
       0.25, 1 and 1.95 uA at the four corners
     - runs, section 4
   * - R5, make conv-100u
     - does 100 uF on the cell differ from 100 nF?
     - no: no fractional count moved by more than 0.001
     - runs, section 5
   * - R7, make conv-100u
     - how far does the conversion offset move at fast_hot?
     - -0.018 count from tt's, 0.14 nA at the input; the leakage into SUM
       is 0.003 count of it
     - runs, section 5
   * - R8, make overrange
     - does a conversion after an 8 uA one read right?
     - yes: 511 with OVR, a 34-period reset, then 128 without OVR and the
       same fractional count as conv's 1 uA converter to 0.003 count, at
       the four corners
     - runs, section 3
   * - F5, make range and the zero rows
     - do 0 uA, the first and last codes and overrange read right?
     - yes: 0 uA reads 0 without OVR at the five corners (CI rows);
       codes 1 and 255 read right and 2.05 uA reads 255 with OVR at the
       four locked corners, at reltol 1e-4 (F14)
     - runs, section 2
   * - make transfer
     - the transfer at twelve currents from 0 to 1.995 uA
     - fractional counts within 0.0016 count of a straight line at every
       corner, so the OTA's gain costs no linearity; codes at fast_hot up
       to one late from the held-node residue (F14)
     - runs, section 6
   * - C2, make offset-mc
     - the offset at charge balance over 30 seeds
     - 0.57 LSB sigma, mean -0.03, from -0.99 to +1.33 LSB; the
       first auto-zeroed comparator gave 0.28, and the project's budget
       of 0.15 is missed (comparator notes, section 3)
     - comparator notes, section 3
   * - make crossings
     - does every block hold its rows beyond the locked corners?
     - the first run missed r3_frac_100 at fast_hot_rc_high (127.593),
       mended by F16; the second met every row at all four crossings, and
       fast_hot_rc_high is now the fifth corner of the sign-off
     - Crossings Beyond the Locked Corners

The runs of R2, R5, R7 and R8 were made at commit 3cfdbe0, before the
bias drop of F16, which moved the mirror ratio by at most 0.017 % at the
locked corners (mirror_op), 0.04 count at full scale; they were not
repeated. The others were made after it.

4 Review of the Island Change
-----------------------------

The island's gate ring became four straight gates with its corners over
field oxide, because poly.11 forbids a bend of poly over diffusion. The
findings below come from reading that change.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - I1
     - LVS merges parallel devices, so a swapped D1 and D2 island passes
       LVS, DRC and the mirror benches, and raises the worst-angle gradient
       error from 0.54 % to 9.0 % (gradient bench, schematic).
     - high
     - own check of every drawn island against the map: position, four
       gates of W = 5 and L = 4, drain traced to the right port
     - layout/check_islands.py in make layout-check and its tests; the
       planted fault waffle_swapped_island is caught by it
   * - I2
     - one device of W = 20 an island simulates another model bin than
       the four devices of W = 5 that Magic extracts.
     - low
     - four devices an island, named by side, in the schematic
     - mirror_ratio_sigma 0.357 % on the schematic and 0.339 % on the
       extraction (30 seeds, tt); mirror_systematic 0.080 % on both at tt
   * - I3
     - four locked corners, the failing crossing and a passive crossing
       would be six corners.
     - low
     - crossings run once outside CI; the one where a row missed
       (fast_hot_rc_high, F16) became the fifth corner of the converter's
       own configuration, so five corners in all
     - make crossings, Crossings Beyond the Locked Corners;
       signoff/dualslope.toml
