Crossings
=========

Written by ``bench/crossings.py`` (``make crossings``) from plain ngspice runs of
the block benches in ``bench/blocks``, schematic netlists, one run a bench and
crossing. A deck that loops over a parameter (the re-arm window over three
bias currents) is shown with its first, nominal case. A value of none means
that the run printed no such figure.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - VDD (V)
     - temperature (C)
     - resistors
     - capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - nom
     - nom
   * - ss_cold
     - ss
     - 1.62
     - -40
     - nom
     - nom
   * - ff_hot
     - ff
     - 1.62
     - 140
     - nom
     - nom
   * - ss_rc_low
     - ss
     - 1.62
     - -40
     - low
     - low
   * - ff_rc_high
     - ff
     - 1.62
     - 140
     - high
     - high
   * - res_high_85
     - tt
     - 1.8
     - 85
     - high
     - high
   * - res_low_85
     - tt
     - 1.8
     - 85
     - low
     - low
   * - res_high_125
     - tt
     - 1.8
     - 125
     - high
     - high
   * - res_low_125
     - tt
     - 1.8
     - 125
     - low
     - low


bias_startup
------------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - temp
     - 27
     - -40
     - 140
     - -40
     - 140
   * - vdd_end
     - 1.8
     - 1.62
     - 1.62
     - 1.62
     - 1.62
   * - i_final
     - 2.512e-07
     - 2.006e-07
     - 3.151e-07
     - 2.361e-07
     - 2.777e-07
   * - t_settle
     - 9.574e-06
     - 7.424e-06
     - 1.045e-05
     - 8.143e-06
     - 1.099e-05
   * - t_rdy
     - 3.185e-05
     - 3.05e-05
     - 2.854e-05
     - 2.509e-05
     - 3.413e-05
   * - rdy_ramp_max
     - 0.02539
     - 0.0376
     - 0.01275
     - 0.03761
     - 0.01275
   * - i_final_na
     - 251.2
     - 200.6
     - 315.1
     - 236.1
     - 277.7
   * - settle_after_ramp_us
     - -0.4256
     - -2.576
     - 0.4532
     - -1.857
     - 0.9919
   * - rdy_max_during_ramp
     - 0.02539
     - 0.0376
     - 0.01275
     - 0.03761
     - 0.01275
   * - rdy_after_ramp_us
     - 21.85
     - 20.5
     - 18.54
     - 15.09
     - 24.13
   * - rdy_after_settle_us
     - 22.27
     - 23.07
     - 18.09
     - 16.94
     - 23.13
   * - rdy_extra_edges
     - 0
     - 0
     - 0
     - 0
     - 0
   * - i_dip_min
     - 2.219e-07
     - 1.758e-07
     - 2.948e-07
     - 2.068e-07
     - 2.6e-07
   * - rdy_dip_min
     - -0.01067
     - -0.01345
     - -0.01138
     - -0.0004336
     - -0.002712
   * - t_dip_fall
     - 6.08e-05
     - 6.079e-05
     - 6.065e-05
     - 6.069e-05
     - 6.073e-05
   * - t_dip_rise
     - 8.757e-05
     - 8.557e-05
     - 8.386e-05
     - 8.003e-05
     - 8.957e-05
   * - dip_current_ratio
     - 0.8835
     - 0.8764
     - 0.9358
     - 0.8761
     - 0.9365
   * - dip_rdy_min
     - -0.01067
     - -0.01345
     - -0.01138
     - -0.0004336
     - -0.002712
   * - dip_rdy_fall_us
     - 0.7999
     - 0.7902
     - 0.6501
     - 0.6947
     - 0.7328
   * - dip_rdy_return_us
     - 23.57
     - 21.57
     - 19.86
     - 16.03
     - 25.57
   * - t_kill_fall
     - 0.0001001
     - 0.0001001
     - 0.0001001
     - 0.0001001
     - 0.0001001
   * - t_kill_rise
     - 0.0001251
     - 0.0001237
     - 0.0001222
     - 0.0001184
     - 0.0001276
   * - kill_rdy_fall_ns
     - 110.4
     - 140.9
     - 60.4
     - 120.1
     - 73.5
   * - kill_rdy_return_us
     - 23.09
     - 21.72
     - 20.18
     - 16.43
     - 25.55

sense_vbe
---------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - vbe_m40
     - 0.7984
     - 0.7977
     - 0.7975
     - 0.7976
     - 0.7978
   * - vbe_85
     - 0.5673
     - 0.5665
     - 0.5666
     - 0.5662
     - 0.5671
   * - vbe_125
     - 0.4891
     - 0.4882
     - 0.4886
     - 0.4878
     - 0.4892
   * - vbe_140
     - 0.4594
     - 0.4585
     - 0.459
     - 0.458
     - 0.4597
   * - slope_85_125_mv_per_c
     - -1.955
     - -1.957
     - -1.951
     - -1.959
     - -1.948
   * - unit_step_c
     - 0.9027
     - 0.9017
     - 0.9046
     - 0.9009
     - 0.9058
   * - supply_shift_mv_85
     - 1.463
     - 1.512
     - 1.415
     - 1.513
     - 1.414
   * - supply_shift_c_85
     - 0.7484
     - 0.7728
     - 0.7252
     - 0.7725
     - 0.7256
   * - supply_shift_mv_125
     - 1.481
     - 1.529
     - 1.43
     - 1.531
     - 1.428
   * - supply_shift_c_125
     - 0.7576
     - 0.7815
     - 0.7332
     - 0.7818
     - 0.7329

taps_dc
-------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
     - res_high_85
     - res_low_85
     - res_high_125
     - res_low_125
   * - vset_range0_code0
     - 0.539
     - 0.539
     - 0.5391
     - 0.5388
     - 0.5393
     - 0.5391
     - 0.5389
     - 0.5392
     - 0.5389
   * - vclr_range0_code0
     - 0.5513
     - 0.5513
     - 0.5515
     - 0.5511
     - 0.5516
     - 0.5515
     - 0.5512
     - 0.5515
     - 0.5512
   * - iref_ua
     - -2.245e-06
     - -2.31e-06
     - -2.128e-06
     - -2.688e-06
     - -1.877e-06
     - -1.933e-06
     - -2.553e-06
     - -1.899e-06
     - -2.508e-06
   * - vset_range0_code16
     - 0.5672
     - 0.5671
     - 0.5673
     - 0.567
     - 0.5675
     - 0.5673
     - 0.567
     - 0.5674
     - 0.5671
   * - vset_range1_code16
     - 0.4897
     - 0.4897
     - 0.4898
     - 0.4895
     - 0.4899
     - 0.4898
     - 0.4896
     - 0.4898
     - 0.4896
   * - vset_range1_code31
     - 0.5161
     - 0.5161
     - 0.5162
     - 0.5159
     - 0.5164
     - 0.5162
     - 0.516
     - 0.5163
     - 0.516
   * - vclr_range1_code31
     - 0.5284
     - 0.5284
     - 0.5286
     - 0.5282
     - 0.5287
     - 0.5286
     - 0.5283
     - 0.5286
     - 0.5283

comp_decide
-----------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - t_trip
     - 9.249e-07
     - 7.999e-07
     - 9.649e-07
     - 7.999e-07
     - 9.649e-07
   * - t_release
     - 6.513e-07
     - 6.047e-07
     - 7.048e-07
     - 6.048e-07
     - 7.048e-07
   * - tdec_trip_85
     - 9.249e-07
     - 7.999e-07
     - 9.649e-07
     - 7.999e-07
     - 9.649e-07
   * - tdec_release_85
     - 6.513e-07
     - 6.047e-07
     - 7.048e-07
     - 6.048e-07
     - 7.048e-07
   * - edges_85
     - 2
     - 2
     - 2
     - 2
     - 2
   * - tdec_trip_125
     - 9.038e-07
     - 7.999e-07
     - 8.249e-07
     - 8.049e-07
     - 8.249e-07
   * - tdec_release_125
     - 6.448e-07
     - 5.97e-07
     - 6.595e-07
     - 5.97e-07
     - 6.648e-07
   * - edges_125
     - 2
     - 2
     - 2
     - 2
     - 2

comp_headroom
-------------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - itail_045
     - 1.01e-06
     - 9.853e-07
     - 1.031e-06
     - 9.853e-07
     - 1.031e-06
   * - itail_057
     - 1.006e-06
     - 9.776e-07
     - 1.028e-06
     - 9.776e-07
     - 1.028e-06
   * - itail_080
     - 9.964e-07
     - 9.05e-07
     - 1.02e-06
     - 9.05e-07
     - 1.02e-06
   * - tail_vdsat
     - 0.1963
     - 0.1572
     - 0.2518
     - 0.1572
     - 0.2518
   * - tail_margin_057
     - 0.603
     - 0.2428
     - 0.6635
     - 0.2428
     - 0.6635
   * - tail_margin_080
     - 0.3756
     - 0.01869
     - 0.4361
     - 0.01869
     - 0.4361
   * - pair_margin_045
     - 0.3903
     - 0.5565
     - 0.1651
     - 0.5565
     - 0.1651
   * - tail_ratio_080
     - 0.9868
     - 0.9185
     - 0.9895
     - 0.9185
     - 0.9895

rearm_window
------------

These figures come from a nominal current, and with the bias block's own
current the window misses the 6 us rearm_window_short row at ff, 1.62 V, 140 C.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - window_range
     - 1.131e-05
     - 1.038e-05
     - 1.068e-05
     - 9.218e-06
     - 1.193e-05
   * - window_trim_rise
     - 1.122e-05
     - 1.038e-05
     - 1.068e-05
     - 9.24e-06
     - 1.193e-05
   * - window_trim_fall
     - 1.124e-05
     - 1.035e-05
     - 1.059e-05
     - 9.187e-06
     - 1.191e-05
   * - tc_min_range
     - -0.002111
     - 0.000111
     - 0.0001376
     - 7.555e-06
     - 0.0001448

rearm_small
-----------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_rc_low
   * - out_before_range
     - 1.8
     - 1.62
     - 1.62
   * - t_clear_range
     - 1.877e-06
     - 1.721e-06
     - 1.678e-06
   * - out_max_after_range
     - 3.191e-06
     - 1.382e-05
     - 2.039e-06
   * - out_before_trim
     - 1.8
     - 1.62
     - 1.62
   * - t_clear_trim
     - 1.869e-06
     - 1.769e-06
     - 1.735e-06
   * - out_max_after_trim
     - 1.266e-05
     - 1.046e-05
     - 1.24e-05
   * - out_rises
     - 1
     - 1
     - 1
   * - out_falls
     - 2
     - 2
     - 2

schmitt_thresholds
------------------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - rise_v
     - 1.162
     - 1.059
     - 1.076
     - 1.059
     - 1.076
   * - fall_v
     - 0.7214
     - 0.5916
     - 0.7485
     - 0.5916
     - 0.7485
   * - alarm_max_rdy_low
     - 4.315e-07
     - 1.779e-08
     - 0.0003797
     - 1.779e-08
     - 0.0003797
   * - idd_static_na
     - -6.945e-10
     - -1.559e-11
     - -4.584e-07
     - -1.559e-11
     - -4.584e-07
   * - rise_threshold_v
     - 1.162
     - 1.059
     - 1.076
     - 1.059
     - 1.076
   * - fall_threshold_v
     - 0.7214
     - 0.5916
     - 0.7485
     - 0.5916
     - 0.7485
   * - alarm_with_rdy_low_v
     - 4.315e-07
     - 1.779e-08
     - 0.0003797
     - 1.779e-08
     - 0.0003797
   * - static_current_na
     - 0.6945
     - 0.01559
     - 458.4
     - 0.01559
     - 458.4
