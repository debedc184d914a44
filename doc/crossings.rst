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

Every figure below comes from `make crossings JOBS=2` on 34e31e7, with the four integrators from their extracted layout and the other blocks from the schematic.
The passband is taken at 0.5 V input common mode, and the three common modes agree within 0.01 Hz on the lower corner.

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Figure (limit)
     - slow_cold_high_supply
     - fast_hot_low_supply
     - slow_passives_low
     - fast_passives_high
   * - passband_low (40 to 65 Hz)
     - 46.89
     - 57.89
     - 52.77
     - 50.05
   * - passband_high (5.5 to 9 kHz)
     - 6.26
     - 7.97
     - 7.44
     - 6.57
   * - dynamic_range (at least 46 dB)
     - 44.79
     - 46.08
     - 45.12
     - 45.92
   * - thd_half_scale (at most -46 dB)
     - -51.14
     - -51.75
     - -53.37
     - -52.27
   * - least phase margin (at least 45 deg)
     - 52.1
     - 48.9
     - 47.9
     - 53.2
   * - startup (at most 500 us)
     - 380.8
     - 385.8
     - 401.5
     - 396.7
   * - calibration_time (at most 2 ms)
     - 1.812
     - 1.812
     - 1.812
     - 1.812
   * - offset_before_trim without mismatch (at most 6 nA)
     - 0.71
     - 1.36
     - 0.71
     - 1.02
   * - offset_after_trim without mismatch (at most 0.5 nA)
     - 0.46
     - 0.05
     - 0.51
     - 0.77

Every block kept working at every crossing, and passband, THD, phase margin, start-up and calibration time hold their rows there.
Dynamic range misses at three crossings, as it does at typical and slow_cold, and is listed in signoff/pending under its row.
The offset after trim without mismatch exceeds 0.5 nA at slow_passives_low and fast_passives_high, as it does at typical in the sign-off, and is listed under offset_after_trim.
The system bench was not run at the crossings.
