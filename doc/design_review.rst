Design Review Findings
======================

1 Findings
----------

The architecture of the converter was reviewed before design by reading and
hand calculation, and again later in a second pass. The table below keeps every
finding with its failing case, its severity, the change made, and the bench
or run that shows the change at work. Figures are from the schematic unless
a row says otherwise. "Not yet" names the part that will carry the test.

The figures that a fix rests on are held at every corner by the project's
own rows in the sign-off configuration, beside the specification's:
r1_booster_margin, r2_reset_tau, r2_icell_drop, r3_frac_100,
r4_ota_headroom, r6_itest_iref (tt only), r7_sum_leak, c1_noise_100n,
c1_noise_100u, c3_we_error_100n, c3_we_error_100u, mirror_systematic,
comparator_resolves and comparator_delay. The C2 offset run is a make
target outside CI for its CPU time.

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
     - switches_tran: rst_tau_ns 13.5 at slow_cold, icell_drop_mv 5.8.
       Codes in both orders: not yet, comes with the sequential conv
       make target
   * - R3
     - tt: the integrator's delay at 5 MHz moves every code by 1.3 LSB.
     - high
     - OTA loop GBW 22.8 MHz or more at every corner; total delay budget
       0.35 period
     - ota_ac gbw_mhz; conv frac_100 from 127.88 to 128.01 over the three
       corners (own row r3_frac_100). The model's delay term: not yet,
       comes with the model
   * - R4
     - slow_cold: pfet_01v8 loads leave the OTA and preamplifier input pairs
       0 to 0.1 V of VDS.
     - medium
     - pfet_01v8_lvt loads and second stage
     - ota_ac headroom_mv 147 at slow_cold; dc_gain_db 71.4 at slow_cold.
       DC gain at 0.25 V out is 58.6 dB at fast_hot, below the 70 dB budget
       (ota notes)
   * - R5
     - tt, 100 nF: stepping ICELL inside one run misses up to 47 LSB.
     - high
     - every conversion from its own operating point; no bench steps ICELL
     - conv runs three converters side by side, each at a constant current.
       100 uF against 100 nF: not yet, comes with the corner sweeps
   * - R6
     - tt: IREF near 0.45 V and ITEST near 1.0 V; 50 MOhm sources differ
       by 1 %.
     - medium
     - identical IREF and ITEST bench sources of 2 GOhm
     - testmode itest_iref_pct = -0.028 at tt; ratio_error_pct -0.066
       (row testmode_ratio)
   * - R7
     - fast_hot: switch junctions on SUM leak 40 to 80 pA.
     - low
     - budget of 0.1 nA
     - switches_tran leak_na 0.027 at fast_hot. conv offset at fast_hot
       against tt: not yet, comes with the corner sweeps
   * - R8
     - one 8 uA conversion leaves 0.74 V on C_INT; a 4-period reset then
       gives OVR, OVR and 194.
     - high
     - 32-period reset after OVR, RST_N, START or a mode change; RST_INT
       closed while idle
     - in the sequencer; the 8 uA then 1 uA make target: not yet
   * - R9
     - zero current with a positive offset reads 255 with OVR.
     - high
     - decisions before REF_EN acts are ignored; the count clamps at zero
     - in the sequencer; seq_sim at four offsets: not yet, comes with the
       sequencer's bench
   * - R10
     - a discharged cell never reaches VWE after power-up.
     - medium
     - lvt precharge switch from VWE to WE, closed by WE_PRE
     - startup: WE within 0.29 mV (100 nF) and 0.50 mV (100 uF) of VWE at
       release, at tt, slow_cold and fast_hot
   * - C1
     - C_CELL 100 uF: the cell capacitance makes the cascode source an AC
       ground, so booster noise reaches ICELL as gm x A x en, tens of LSB.
     - high
     - 5 kOhm res_high_po between WE and the sensed node; WE then sits
       I x 5.1 kOhm above VWE
     - rgc_noise: 63 and 209 LSB rms at 100 nF and 100 uF without the
       resistor (scratch run), 0.5 to 0.7 LSB with it, at every corner
       (.noise estimate)
   * - C2
     - random OTA and preamplifier offset of about 2 mV sigma is over one
       count, and spoils the test-mode ratio and the lowest codes.
     - high
     - auto-zero of both comparator preamplifier stages while RST_INT is
       high, with the first stage on VOUT against VCM, so the OTA's offset is
       stored as well
     - offset_mc at tt over 30 fixed seeds: 4.26 LSB sigma before, 0.28 LSB
       sigma after (make offset-mc, outside CI because of its CPU time); the
       rest is the latch's own offset
   * - C3
     - 100 uF cell at 0 V and a short RST_N: WE is not precharged and the
       converter reads 0 for minutes.
     - high
     - precharge switch of about 150 Ohm; RST_N low for at least
       9 (R_pre + R_VWE) C_CELL plus 32 clock periods
     - startup at 100 nF and 100 uF from 0 V with that low time
   * - C4
     - a 50 ns logic reset connected a charged cell to VWE; the exchanged
       charge returns only through 5 kOhm x C_CELL and the next conversions
       read up to 2 % low.
     - high
     - the precharge switch closes only after RST_N has been low for 32
       clock periods
     - conv at tt: codes 32, 128 and 224 with a 50 ns reset before the
       conversions
