Crossings of the corners
========================

The sign-off corners move process, supply, temperature and the passives together.
Four crossings that the specification's ranges allow were run once, outside CI, with each block's shortest bench: passband, linearity, stability, startup and calibration (without mismatch).
`make crossings` runs them from characterise/crossings.toml, which adds these corners to the sign-off configuration.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold_high_supply
     - ss
     - 1.98 V
     - 0 C
     - high
   * - fast_hot_low_supply
     - ff
     - 1.62 V
     - 70 C
     - low
   * - slow_passives_low
     - ss
     - 1.62 V
     - 0 C
     - low
   * - fast_passives_high
     - ff
     - 1.98 V
     - 70 C
     - high

Every figure below comes from `make crossings JOBS=6` on 0905e4e, with the cascoded bias and the gm pair's wells on vdd, the four integrators from their extracted layout and the other blocks from the schematic.
The passband is taken at 0.5 V input common mode, and the three common modes agree within 0.001 Hz on the lower corner.

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Figure (limit)
     - slow_cold_high_supply
     - fast_hot_low_supply
     - slow_passives_low
     - fast_passives_high
   * - passband_low (40 to 65 Hz)
     - 45.38
     - 58.25
     - 52.71
     - 49.11
   * - passband_high (5.5 to 9 kHz)
     - 5.97
     - 7.96
     - 7.38
     - 6.36
   * - dynamic_range (at least 46 dB)
     - 44.60
     - 45.41
     - 45.02
     - 45.87
   * - thd_half_scale (at most -46 dB)
     - -50.37
     - -53.47
     - -52.90
     - -51.40
   * - least phase margin (at least 45 deg)
     - 51.7
     - 49.4
     - 48.7
     - 53.3
   * - startup (at most 500 us)
     - 382.8
     - 385.1
     - 401.6
     - 398.7
   * - calibration_time (at most 2 ms)
     - 1.812
     - 1.812
     - 1.812
     - 1.812
   * - offset_before_trim without mismatch (at most 6 nA)
     - 0.68
     - 1.37
     - 0.72
     - 0.98
   * - offset_after_trim without mismatch (at most 0.5 nA)
     - 0.42
     - 0.03
     - 0.53
     - 0.73
   * - idle ihys after calibration (nA)
     - 0.111
     - 0.104
     - 0.108
     - 0.106

Every block kept working at every crossing, and passband, THD, phase margin, start-up and calibration time hold their rows there.
Dynamic range misses at all four crossings, by 0.13 to 1.4 dB, as it does at typical and slow_cold, and is listed in signoff/pending under its row.
The offset after trim without mismatch exceeds 0.5 nA at slow_passives_low and fast_passives_high, as it does at typical in the sign-off, and is listed under offset_after_trim.
The system bench was not run at the crossings.
