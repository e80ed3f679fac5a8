Crossings and mismatch
======================

The corners of CI cover typical, slow and cold at low supply, and fast and hot at high supply. The crossings below take the rest of what the specification's ranges allow: slow and cold at high supply, fast and hot at low supply, and the passives against the transistors (slow devices with best-case resistors and capacitors, fast devices with worst-case ones). They run outside CI as ``make -j4 crossings``, which runs ``signoff sim crossings/sampler.toml`` with the benches bias_start, ota_ac, stability, dtmos, settle, wakeup and function at each crossing. crossings/sampler.toml includes signoff/sampler.toml and adds the four corners, so the same rows judge them. All figures are from the whole circuit with the OTA core as its extracted layout and the other blocks as schematics.

Crossings
---------

The figures come from ``make -j4 crossings`` on commit a8d39e8, with the upper fold clamps and the hold gain, before the bias generator's reference and replica were doubled (commit ca76a34). It ran on this machine beside ``make mismatch``, with about twenty simulations on eight cores, and took 37 minutes. The dtmos bench timed out after its 20 minutes at all four crossings and gave no figure, and so did the wakeup bench at ss_1v14_m40c_bcs; both were not repeated. At ss_1v26_m40c Newton found no operating point for the ota_ac and stability decks on that commit; on commit ca76a34 the two benches ran there (``signoff sim crossings/sampler.toml ota_ac stability --corner ss_1v26_m40c``), and those figures are given. The fifth corner of the ranges, ss at 1.14 V and -40 C with worst-case passives, is a CI corner, and its figures are in the README. Every figure that was measured meets its row.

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
     - 62.0 (ca76a34)
     - 58.3
     - 60.4
     - 59.7
   * - gain_edge_db, outputs at VCMO +/- 0.25 V
     - 61.3 (ca76a34)
     - 51.7
     - 59.5
     - 58.3
   * - pm_deg (hold_phase_margin, at least 60 deg, worst gain)
     - 79.6 (ca76a34)
     - 74.4
     - 61.3
     - 73.5
   * - cm_pm_deg (cm_phase_margin, at least 60 deg, worst gain)
     - 97.1 (ca76a34)
     - 100.6
     - 102.0
     - 97.4
   * - vsg_max_v (dtmos_forward_bias, at most 0.45 V)
     - timed out
     - timed out
     - timed out
     - timed out
   * - start_ns (bias_start, at most 500 ns)
     - 412.6
     - 227.5
     - 430.1
     - 245.6
   * - settle_ns (hold_settling, at most 80 ns)
     - 26.5
     - 18.6
     - 21.6
     - 22.2
   * - wake_ns (wake_up, at most 2000 ns)
     - 1377
     - 1377, with the bench's 0.4 V differential input; with a full-scale input the first hold after READY fails the 0.1 % band here
     - timed out
     - 1377
   * - pd_ua (power_down_current, at most 2 uA)
     - 0.33
     - 1.72
     - timed out
     - 1.89
   * - inl_lsb (function_corners, at most 1 LSB)
     - 0.029
     - 0.298
     - 0.019
     - 0.030
   * - power_uw (active power)
     - 281.0
     - 523.5
     - 288.9
     - 492.6

Fast and hot at low supply has the least headroom at the top of the swing: the gain with the outputs at full scale falls to 51.7 dB and the held-value INL rises to 0.30 LSB. The bias start at the slow crossings, 413 and 430 ns, was taken before the reference was doubled, which brought ss_1v14_m40c from 499 ns to 378 ns; it was not repeated. The DTMOS stress at the crossings is not known for this circuit.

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
