Crossings and mismatch
======================

The corners of CI cover typical, slow and cold at low supply, and fast and hot at high supply. The crossings below take the rest of what the specification's ranges allow: slow and cold at high supply, fast and hot at low supply, and the passives against the transistors (slow devices with best-case resistors and capacitors, fast devices with worst-case ones). They run outside CI as ``make -j4 crossings``, which runs ``signoff sim crossings/sampler.toml`` with the benches bias_start, ota_ac, stability, dtmos, settle, wakeup and function at each crossing. crossings/sampler.toml includes signoff/sampler.toml and adds the four corners, so the same rows judge them. All figures are from the whole circuit with the OTA core as its extracted layout and the other blocks as schematics.

Crossings
---------

The figures come from ``make -j4 crossings`` on commit a8d39e8, with the upper fold clamps and the hold gain, before the bias generator's reference and replica were doubled (commit ca76a34). It ran on this machine beside ``make mismatch``, with about twenty simulations on eight cores, and took 37 minutes. The dtmos bench timed out after its 20 minutes at all four crossings and gave no figure, and so did the wakeup bench at ss_1v14_m40c_bcs; both were not repeated. At ss_1v26_m40c Newton found no operating point for the ota_ac and stability decks on that commit; on commit ca76a34 the two benches ran there (``signoff sim crossings/sampler.toml ota_ac stability --corner ss_1v26_m40c``), and those figures are given. The fifth corner of the ranges, ss at 1.14 V and -40 C with worst-case passives, is a CI corner, and its figures are in the README. Every figure that was measured meets its row. The NMOS inputs (80u/1u) and the sampling units (0.375 pF) were enlarged after this run, on commit f40d6c3, for the offset at gain 4; the crossings were not repeated on that circuit.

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

``make mismatch`` runs the offset bench (gain 1) and then the offset_gain4 bench at tt_1v20_27c, each with 200 mismatch samples from seed 1, on the whole circuit with the extracted OTA core. The figures below come from the commands of its two parts, run with three workers on commit f40d6c3 (gain 1) and with five on commit 56e9551 (gain 4), whose circuit and decks differ from f40d6c3 only in a comment, with 80u/1u NMOS inputs and 0.375 pF units. Two gain-4 samples, 10054 and 10123, stopped on a time step too small at 1.1 us (the note on bench run time), so the gain-4 statistics are over 198. Five gain-4 samples, 10016 to 10020, were stopped by the command's 30-minute time-out while their processes were held during the CI run, and were run again alone from the decks the command wrote. All 200 gain-1 samples ran through; the command was stopped after sample 10175 for lack of time, and samples 10176 to 10200 were run alone from copies of its deck with their own seeds.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Gain 1 (offset)
     - Gain 4 (offset_gain4)
     - Limit
   * - offset sigma
     - 0.78 mV, 200 of 200
     - 3.08 mV, 198 of 200
     - 4 mV (offset_sigma, offset_sigma_gain4)
   * - mean offset
     - 0.00 mV
     - 0.03 mV
     -
   * - worst sample
     - -2.15 mV, sample 10111; range -2.15 to +1.77 mV
     - -8.37 mV, sample 10111; range -8.37 to +7.01 mV
     -

On the earlier circuit of commit a8d39e8, with 40u/0.5u NMOS inputs and 0.25 pF units, 198 of 200 gain-1 samples gave a sigma of 1.28 mV, and on that of commit 9cf1ec0 the first 119 gain-4 samples gave 5.43 mV (the note on the gain-4 offset).
