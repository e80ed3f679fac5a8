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

``make mismatch`` runs the offset bench at tt_1v20_27c with 200 mismatch samples from seed 1, on the whole circuit with the extracted OTA core. The figures below come from that run on commit 326c877, whose circuit is that of CI on commit dbae0d3 with the 40u/80u input switch. It was not repeated for the 160u/320u switch, which opens after the top-plate switch and so does not enter the sampled charge. The 30 samples of CI on commit 669f08a gave 1.53 mV, as on dbae0d3.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - offset sigma (offset_sigma, at most 4 mV)
     - 1.43 mV
     - 200 samples; the 30 samples of CI on commit dbae0d3 gave 1.53 mV
   * - mean offset
     - 0.03 mV
     -
   * - worst sample
     - 5.01 mV
     - sample 10005; the range is -3.58 mV to +5.01 mV

