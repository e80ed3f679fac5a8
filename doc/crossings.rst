Crossings and mismatch
======================

The corners of CI cover typical, slow and cold at low supply, and fast and hot at high supply. The crossings below take the rest of what the specification's ranges allow: slow and cold at high supply, fast and hot at low supply, and the passives against the transistors (slow devices with best-case resistors and capacitors, fast devices with worst-case ones). They run outside CI as ``make -j4 crossings``, which runs ``signoff sim crossings/sampler.toml`` with the benches bias_start, ota_ac, stability, dtmos, settle, wakeup and function at each crossing. crossings/sampler.toml includes signoff/sampler.toml and adds the four corners, so the same rows judge them. All figures are from the whole circuit with the OTA core as its extracted layout and the other blocks as schematics.

Crossings
---------

The figures come from ``make -j4 crossings`` on commit 7c6fd38, with the 160u/320u input switch. The fifth corner of the ranges, ss at 1.14 V and -40 C with worst-case passives, is a CI corner, and its figures are in the README. Every row was met at every crossing; no case is listed as missed.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure (row, limit)
     - ss_1v26_m40c
     - ff_1v14_85c
     - ss_1v14_m40c_bcs
     - ff_1v26_85c_wcs
   * - Process, supply, temperature, res and cap
     - ss, 1.26 V, -40 C, wcs
     - ff, 1.14 V, 85 C, bcs
     - ss, 1.14 V, -40 C, bcs
     - ff, 1.26 V, 85 C, wcs
   * - gain_db (ota_dc_gain, at least 55 dB)
     - 60.6
     - 57.3
     - 59.3
     - 58.6
   * - gain_edge_db, outputs at VCMO +/- 0.25 V
     - 59.6
     - 50.3
     - 58.1
     - 56.4
   * - pm_deg (hold_phase_margin, at least 60 deg)
     - 94.0
     - 83.0
     - 78.3
     - 82.7
   * - cm_pm_deg (cm_phase_margin, at least 60 deg)
     - 101.9
     - 108.9
     - 109.6
     - 104.6
   * - vsg_max_v (dtmos_forward_bias, at most 0.45 V)
     - 0.428
     - 0.416
     - 0.424
     - 0.411
   * - body_pct (dtmos_body_current, at most 1 %)
     - 5.1e-07
     - 0.0077
     - 4.9e-07
     - 0.0080
   * - overrange_cascode_vsg_v
     - 0.393
     - 0.262
     - 0.398
     - 0.255
   * - inrange_clamp_na
     - 0.034
     - 142.3
     - 0.287
     - 34.8
   * - start_ns (bias_start, at most 500 ns)
     - 255.8
     - 134.8
     - 250.2
     - 151.5
   * - settle_ns (hold_settling, at most 80 ns)
     - 44.0
     - 24.0
     - 37.5
     - 27.3
   * - wake_ns (wake_up, at most 2000 ns)
     - 1377
     - 1377
     - 1378
     - 1377
   * - pd_ua (power_down_current, at most 2 uA)
     - 0.32
     - 1.13
     - 0.29
     - 1.24
   * - inl_lsb (function_corners, at most 1 LSB)
     - 0.069
     - 0.085
     - 0.027
     - 0.083
   * - power_uw
     - 140.8
     - 253.7
     - 142.9
     - 241.0

The worst DTMOS stress at the crossings is slow and cold at high supply, 0.428 V on a PMOS input, where the run on commit dbae0d3 with the 40u/80u input switch gave 0.432 V. Over the three CI corners the wider switch moved the worst case to ff_1v26_85c, 0.434 V in the hold after a sample of the input at the rails. Fast and hot at low supply has the least headroom at the top of the swing: the clamps draw 142 nA at full scale and the gain with the outputs at full scale falls to 50.3 dB, and the function bench still gives 0.085 LSB.

The first run of the crossings also found the stability bench measuring about a transient operating point at ss_1v14_m40c_bcs; that failure and its fix are in the note on the stability operating point.

Mismatch
--------

``make mismatch`` runs the offset bench at tt_1v20_27c with 200 mismatch samples from seed 1, on the whole circuit with the extracted OTA core, and then the same deck at gain 4 with 50 samples. The figures below come from its first part on commit a8d39e8, with the upper fold clamps and the hold gain. Two of the 200 runs, samples 10055 and 10189, stopped on a time step too small at the input node at a falling CLK edge (1.1 us into sample 10055) and gave no figure, so the make target stopped before its gain-4 part; the statistics are over the other 198. A scratch copy of sample 10055's deck ran through with a 1.9 ns largest step, with 50 fF more on each input node, or with rshunt = 1e12, and gave 0.588 mV each time. The bias generator's reference and replica were doubled after this run (commit ca76a34), at the same current densities; that circuit's offset was not run with 200 samples, and the 30 samples of CI give its sigma.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - offset sigma (offset_sigma, at most 4 mV)
     - 1.28 mV
     - 198 of 200 samples at gain 1
   * - mean offset
     - -0.10 mV
     -
   * - worst sample
     - -3.41 mV
     - sample 10005; the range is -3.41 mV to +2.95 mV
   * - output offset at gain 4
     - not run
     - the make target stopped on the two failed runs before it
