Crossings
=========

The sign-off corners pair slow transistors with high passives, cold and at low supply, and fast transistors with low passives, hot and at high supply. The crossings below combine process, supply, temperature and passives in the other ways that the specification's ranges allow. Each block's shortest testbench was run once at each crossing, without mismatch: iq, step and loop for the regulator, startup for the bias, dc for the divider, legs for the load legs, and selftest for the window and the sequencer.

Every figure below comes from the schematic, not from an extracted layout. The record was made by ``make crossings``, which runs ``signoff sim sweeps/crossings.toml BENCH ... --corner NAME --schematic --samples 0`` for each crossing and keeps its output in build/. These runs are not part of the sign-off, and CI does not run them. You can rerun one testbench at one crossing with the same command.

Every run simulated the same cells, whose netlists together have a SHA-256 digest that begins ``ac0591ac7ab6``.

Corners
-------

===================  =======  ==========  ===============  ========  =====================================
Corner               Process  Supply (V)  Temperature (C)  Passives  Testbenches
===================  =======  ==========  ===============  ========  =====================================
slow_cold            ss       1.5         -20              typical   dc iq legs loop selftest startup step
fast_hot_low_supply  ff       1.5         85               typical   dc iq legs loop selftest startup step
slow_passives_low    ss       1.5         -20              low       dc iq legs loop selftest startup step
fast_passives_high   ff       1.95        85               high      dc iq legs loop selftest startup step
cold_passives_low    tt       1.8         -20              low       legs
hot_passives_high    tt       1.8         85               high      legs
===================  =======  ==========  ===============  ========  =====================================

Rows
----

Each row is judged as in the sign-off, at the crossing in place of its own corners. Where a row has several runs, the worst is shown.

===================  ==========================  =========================  =======  ====  =================  =================================
Corner               Row                         Limit                      Worst    Unit  Conditions         Status
===================  ==========================  =========================  =======  ====  =================  =================================
slow_cold            quiescent_current           at most 10                 4.1193   uA    as corner          met on the schematic
slow_cold            quiescent_current_slow_hot  at most 6                  5.7185   uA    temp=85            met on the schematic (stretch)
slow_cold            undershoot                  at most 150                175.26   mV    as corner          missed on the schematic
slow_cold            phase_margin                at least 45                61.043   deg   iload=10u          met on the schematic
slow_cold            startup_settling            at most 20                 21.322   us    iload=0 temp=-20   missed on the schematic
slow_cold            startup_bias                at least 50                173.36   nA    iload=2m temp=-20  met on the schematic
slow_cold            startup_output              at least 1.1, at most 1.3  1.2139   V     iload=2m temp=-20  met on the schematic
slow_cold            load_leg_10u                at most 25                 1.3556   %     as corner          met on the schematic
slow_cold            load_leg_500u               at most 25                 1.0506   %     as corner          met on the schematic
slow_cold            load_leg_1m                 at most 25                 0.947    %     as corner          met on the schematic
slow_cold            load_leg_1m5                at most 25                 0.89333  %     as corner          met on the schematic
slow_cold            self_test_typical           at least 1                 1        flag  as corner          met on the schematic
slow_cold            startup_peak                at most 1.3                1.2193   V     iload=2m temp=-20  met on the schematic
slow_cold            loop_margin_no_load         at least 45                62.794   deg   as corner          met on the schematic (stretch)
fast_hot_low_supply  quiescent_current           at most 10                 5.6255   uA    as corner          met on the schematic
fast_hot_low_supply  quiescent_current_slow_hot  at most 6                  5.6255   uA    temp=85            met on the schematic (stretch)
fast_hot_low_supply  undershoot                  at most 150                161.65   mV    as corner          missed on the schematic
fast_hot_low_supply  phase_margin                at least 45                66.969   deg   iload=10u          met on the schematic
fast_hot_low_supply  startup_settling            at most 20                 20.797   us    iload=2m temp=-20  missed on the schematic
fast_hot_low_supply  startup_bias                at least 50                162.39   nA    iload=2m temp=-20  met on the schematic
fast_hot_low_supply  startup_output              at least 1.1, at most 1.3  1.1779   V     iload=2m temp=85   met on the schematic
fast_hot_low_supply  load_leg_10u                at most 25                 7.6491   %     as corner          met on the schematic
fast_hot_low_supply  load_leg_500u               at most 25                 7.6071   %     as corner          met on the schematic
fast_hot_low_supply  load_leg_1m                 at most 25                 7.6591   %     as corner          met on the schematic
fast_hot_low_supply  load_leg_1m5                at most 25                 7.6759   %     as corner          met on the schematic
fast_hot_low_supply  self_test_typical           at least 1                 1        flag  as corner          met on the schematic
fast_hot_low_supply  startup_peak                at most 1.3                1.2158   V     iload=2m temp=-20  met on the schematic
fast_hot_low_supply  loop_margin_no_load         at least 45                68.932   deg   as corner          met on the schematic (stretch)
slow_passives_low    quiescent_current           at most 10                 4.8516   uA    as corner          met on the schematic
slow_passives_low    quiescent_current_slow_hot  at most 6                  6.7244   uA    temp=85            missed on the schematic (stretch)
slow_passives_low    undershoot                  at most 150                166.01   mV    as corner          missed on the schematic
slow_passives_low    phase_margin                at least 45                60.659   deg   iload=10u          met on the schematic
slow_passives_low    startup_settling            at most 20                 17.424   us    iload=0 temp=-20   met on the schematic
slow_passives_low    startup_bias                at least 50                204.61   nA    iload=2m temp=-20  met on the schematic
slow_passives_low    startup_output              at least 1.1, at most 1.3  1.2121   V     iload=0 temp=-20   met on the schematic
slow_passives_low    load_leg_10u                at most 25                 18.974   %     as corner          met on the schematic
slow_passives_low    load_leg_500u               at most 25                 18.299   %     as corner          met on the schematic
slow_passives_low    load_leg_1m                 at most 25                 18.266   %     as corner          met on the schematic
slow_passives_low    load_leg_1m5                at most 25                 18.236   %     as corner          met on the schematic
slow_passives_low    self_test_typical           at least 1                 1        flag  as corner          met on the schematic
slow_passives_low    startup_peak                at most 1.3                1.2205   V     iload=2m temp=-20  met on the schematic
slow_passives_low    loop_margin_no_load         at least 45                62.576   deg   as corner          met on the schematic (stretch)
fast_passives_high   quiescent_current           at most 10                 5.8854   uA    as corner          met on the schematic
fast_passives_high   quiescent_current_slow_hot  at most 6                  5.8854   uA    temp=85            met on the schematic (stretch)
fast_passives_high   undershoot                  at most 150                155.12   mV    as corner          missed on the schematic
fast_passives_high   phase_margin                at least 45                68.581   deg   iload=10u          met on the schematic
fast_passives_high   startup_settling            at most 20                 22.372   us    iload=0 temp=-20   missed on the schematic
fast_passives_high   startup_bias                at least 50                149.46   nA    iload=2m temp=-20  met on the schematic
fast_passives_high   startup_output              at least 1.1, at most 1.3  1.1784   V     iload=2m temp=85   met on the schematic
fast_passives_high   load_leg_10u                at most 25                 18.707   %     as corner          met on the schematic
fast_passives_high   load_leg_500u               at most 25                 18.625   %     as corner          met on the schematic
fast_passives_high   load_leg_1m                 at most 25                 18.652   %     as corner          met on the schematic
fast_passives_high   load_leg_1m5                at most 25                 18.674   %     as corner          met on the schematic
fast_passives_high   self_test_typical           at least 1                 1        flag  as corner          met on the schematic
fast_passives_high   startup_peak                at most 1.3                1.2281   V     iload=0 temp=-20   met on the schematic
fast_passives_high   loop_margin_no_load         at least 45                70.135   deg   as corner          met on the schematic (stretch)
cold_passives_low    load_leg_10u                at most 25                 18.166   %     as corner          met on the schematic
cold_passives_low    load_leg_500u               at most 25                 18.017   %     as corner          met on the schematic
cold_passives_low    load_leg_1m                 at most 25                 18.02    %     as corner          met on the schematic
cold_passives_low    load_leg_1m5                at most 25                 18.016   %     as corner          met on the schematic
hot_passives_high    load_leg_10u                at most 25                 17.543   %     as corner          met on the schematic
hot_passives_high    load_leg_500u               at most 25                 17.442   %     as corner          met on the schematic
hot_passives_high    load_leg_1m                 at most 25                 17.451   %     as corner          met on the schematic
hot_passives_high    load_leg_1m5                at most 25                 17.455   %     as corner          met on the schematic
===================  ==========================  =========================  =======  ====  =================  =================================

Failures
--------

9 figures or runs failed at the crossings. A stretch row gates nothing.

===================  ====================================  =================  =========  ==============
Corner               Row or figure                         Run                Value      Limit or fault
===================  ====================================  =================  =========  ==============
slow_cold            undershoot                            as corner          175.26 mV  at most 150
slow_cold            startup_settling                      iload=0 temp=-20   21.322 us  at most 20
slow_cold            startup_settling                      iload=2m temp=-20  20.426 us  at most 20
fast_hot_low_supply  undershoot                            as corner          161.65 mV  at most 150
fast_hot_low_supply  startup_settling                      iload=2m temp=-20  20.797 us  at most 20
slow_passives_low    quiescent_current_slow_hot (stretch)  temp=85            6.7244 uA  at most 6
slow_passives_low    undershoot                            as corner          166.01 mV  at most 150
fast_passives_high   undershoot                            as corner          155.12 mV  at most 150
fast_passives_high   startup_settling                      iload=0 temp=-20   22.372 us  at most 20
===================  ====================================  =================  =========  ==============

Figures
-------

Every figure that the testbenches printed is listed, at 5 significant digits.

===================  =========  =================  ===================  ===========
Corner               Testbench  Conditions         Figure               Value
===================  =========  =================  ===================  ===========
slow_cold            iq         as corner          iq_a                 -4.1193e-06
slow_cold            iq         as corner          vout_v               1.2111
slow_cold            iq         as corner          iq_ua                4.1193
slow_cold            iq         temp=85            iq_a                 -5.7185e-06
slow_cold            iq         temp=85            vout_v               1.1958
slow_cold            iq         temp=85            iq_ua                5.7185
slow_cold            step       as corner          vout_light           1.2111
slow_cold            step       as corner          vout_min             1.0359
slow_cold            step       as corner          undershoot_mv        175.26
slow_cold            loop       iload=10u          vout_op_v            1.2111
slow_cold            loop       iload=10u          crossover_hz         22565
slow_cold            loop       iload=10u          phase_loaded         -118.96
slow_cold            loop       iload=10u          crossover_noload_hz  15511
slow_cold            loop       iload=10u          phase_noload         -117.21
slow_cold            loop       iload=10u          pm_deg               61.043
slow_cold            loop       iload=10u          pm_noload_deg        62.794
slow_cold            loop       iload=2m           vout_op_v            1.211
slow_cold            loop       iload=2m           crossover_hz         24642
slow_cold            loop       iload=2m           phase_loaded         -117.31
slow_cold            loop       iload=2m           crossover_noload_hz  15511
slow_cold            loop       iload=2m           phase_noload         -117.21
slow_cold            loop       iload=2m           pm_deg               62.695
slow_cold            loop       iload=2m           pm_noload_deg        62.794
slow_cold            startup    iload=0 temp=-20   en_final             1.5
slow_cold            startup    iload=0 temp=-20   time_enable          2.0036e-06
slow_cold            startup    iload=0 temp=-20   peak_v               1.214
slow_cold            startup    iload=0 temp=-20   vout_v               1.212
slow_cold            startup    iload=0 temp=-20   bias_a               1.734e-07
slow_cold            startup    iload=0 temp=-20   bias_na              173.4
slow_cold            startup    iload=0 temp=-20   settle_us            21.322
slow_cold            startup    iload=0 temp=85    en_final             1.5
slow_cold            startup    iload=0 temp=85    time_enable          2.0036e-06
slow_cold            startup    iload=0 temp=85    peak_v               1.2045
slow_cold            startup    iload=0 temp=85    vout_v               1.1962
slow_cold            startup    iload=0 temp=85    bias_a               2.3256e-07
slow_cold            startup    iload=0 temp=85    bias_na              232.56
slow_cold            startup    iload=0 temp=85    settle_us            17.434
slow_cold            startup    iload=2m temp=-20  en_final             1.498
slow_cold            startup    iload=2m temp=-20  time_enable          2.0036e-06
slow_cold            startup    iload=2m temp=-20  peak_v               1.2193
slow_cold            startup    iload=2m temp=-20  vout_v               1.2139
slow_cold            startup    iload=2m temp=-20  bias_a               1.7336e-07
slow_cold            startup    iload=2m temp=-20  bias_na              173.36
slow_cold            startup    iload=2m temp=-20  settle_us            20.426
slow_cold            startup    iload=2m temp=85   en_final             1.498
slow_cold            startup    iload=2m temp=85   time_enable          2.0036e-06
slow_cold            startup    iload=2m temp=85   peak_v               1.2059
slow_cold            startup    iload=2m temp=85   vout_v               1.1954
slow_cold            startup    iload=2m temp=85   bias_a               2.3252e-07
slow_cold            startup    iload=2m temp=85   bias_na              232.52
slow_cold            startup    iload=2m temp=85   settle_us            16.048
slow_cold            legs       as corner          i_10u                1.0136e-05
slow_cold            legs       as corner          i_500u               0.00050525
slow_cold            legs       as corner          i_1m                 0.0010095
slow_cold            legs       as corner          i_1m5                0.0015134
slow_cold            legs       as corner          vout_10u_v           1.2102
slow_cold            legs       as corner          vout_500u_v          1.212
slow_cold            legs       as corner          vout_1m_v            1.2108
slow_cold            legs       as corner          vout_1m5_v           1.2101
slow_cold            legs       as corner          err_10u_pct          1.3556
slow_cold            legs       as corner          err_500u_pct         1.0506
slow_cold            legs       as corner          err_1m_pct           0.947
slow_cold            legs       as corner          err_1m5_pct          0.89333
slow_cold            selftest   as corner          start_time           3.5304e-05
slow_cold            selftest   as corner          done_time            0.00018251
slow_cold            selftest   as corner          leg1_end             8.5509e-05
slow_cold            selftest   as corner          leg2_end             0.00011751
slow_cold            selftest   as corner          leg3_end             0.00014951
slow_cold            selftest   as corner          leg4_end             0.00018151
slow_cold            selftest   as corner          vout_idle            1.2138
slow_cold            selftest   as corner          vout_leg1            1.2114
slow_cold            selftest   as corner          vout_leg2            1.215
slow_cold            selftest   as corner          vout_leg3            1.2151
slow_cold            selftest   as corner          vout_leg4            1.2153
slow_cold            selftest   as corner          pass_v               1.5
slow_cold            selftest   as corner          status0_v            0
slow_cold            selftest   as corner          status1_v            0
slow_cold            selftest   as corner          status2_v            0
slow_cold            selftest   as corner          status3_v            0
slow_cold            selftest   as corner          pass                 1
slow_cold            selftest   as corner          cycles               148
slow_cold            selftest   as corner          status               0
slow_cold            loop       as corner          vout_op_v            1.2111
slow_cold            loop       as corner          crossover_hz         22565
slow_cold            loop       as corner          phase_loaded         -118.96
slow_cold            loop       as corner          crossover_noload_hz  15511
slow_cold            loop       as corner          phase_noload         -117.21
slow_cold            loop       as corner          pm_deg               61.043
slow_cold            loop       as corner          pm_noload_deg        62.794
slow_cold            dc         as corner          vout_v               1.2112
slow_cold            dc         as corner          vout_error_pct       0.92967
fast_hot_low_supply  iq         as corner          iq_a                 -5.6255e-06
fast_hot_low_supply  iq         as corner          vout_v               1.1808
fast_hot_low_supply  iq         as corner          iq_ua                5.6255
fast_hot_low_supply  iq         temp=85            iq_a                 -5.6255e-06
fast_hot_low_supply  iq         temp=85            vout_v               1.1808
fast_hot_low_supply  iq         temp=85            iq_ua                5.6255
fast_hot_low_supply  step       as corner          vout_light           1.1803
fast_hot_low_supply  step       as corner          vout_min             1.0187
fast_hot_low_supply  step       as corner          undershoot_mv        161.65
fast_hot_low_supply  loop       iload=10u          vout_op_v            1.1803
fast_hot_low_supply  loop       iload=10u          crossover_hz         29929
fast_hot_low_supply  loop       iload=10u          phase_loaded         -113.03
fast_hot_low_supply  loop       iload=10u          crossover_noload_hz  20972
fast_hot_low_supply  loop       iload=10u          phase_noload         -111.07
fast_hot_low_supply  loop       iload=10u          pm_deg               66.969
fast_hot_low_supply  loop       iload=10u          pm_noload_deg        68.932
fast_hot_low_supply  loop       iload=2m           vout_op_v            1.178
fast_hot_low_supply  loop       iload=2m           crossover_hz         31636
fast_hot_low_supply  loop       iload=2m           phase_loaded         -111.27
fast_hot_low_supply  loop       iload=2m           crossover_noload_hz  20972
fast_hot_low_supply  loop       iload=2m           phase_noload         -111.07
fast_hot_low_supply  loop       iload=2m           pm_deg               68.727
fast_hot_low_supply  loop       iload=2m           pm_noload_deg        68.932
fast_hot_low_supply  startup    iload=0 temp=-20   en_final             1.5
fast_hot_low_supply  startup    iload=0 temp=-20   time_enable          2.0032e-06
fast_hot_low_supply  startup    iload=0 temp=-20   peak_v               1.2076
fast_hot_low_supply  startup    iload=0 temp=-20   vout_v               1.207
fast_hot_low_supply  startup    iload=0 temp=-20   bias_a               1.6243e-07
fast_hot_low_supply  startup    iload=0 temp=-20   bias_na              162.43
fast_hot_low_supply  startup    iload=0 temp=-20   settle_us            16.433
fast_hot_low_supply  startup    iload=0 temp=85    en_final             1.5
fast_hot_low_supply  startup    iload=0 temp=85    time_enable          2.0031e-06
fast_hot_low_supply  startup    iload=0 temp=85    peak_v               1.2037
fast_hot_low_supply  startup    iload=0 temp=85    vout_v               1.1805
fast_hot_low_supply  startup    iload=0 temp=85    bias_a               2.089e-07
fast_hot_low_supply  startup    iload=0 temp=85    bias_na              208.9
fast_hot_low_supply  startup    iload=0 temp=85    settle_us            15.57
fast_hot_low_supply  startup    iload=2m temp=-20  en_final             1.498
fast_hot_low_supply  startup    iload=2m temp=-20  time_enable          2.0032e-06
fast_hot_low_supply  startup    iload=2m temp=-20  peak_v               1.2158
fast_hot_low_supply  startup    iload=2m temp=-20  vout_v               1.2112
fast_hot_low_supply  startup    iload=2m temp=-20  bias_a               1.6239e-07
fast_hot_low_supply  startup    iload=2m temp=-20  bias_na              162.39
fast_hot_low_supply  startup    iload=2m temp=-20  settle_us            20.797
fast_hot_low_supply  startup    iload=2m temp=85   en_final             1.498
fast_hot_low_supply  startup    iload=2m temp=85   time_enable          2.0031e-06
fast_hot_low_supply  startup    iload=2m temp=85   peak_v               1.1872
fast_hot_low_supply  startup    iload=2m temp=85   vout_v               1.1779
fast_hot_low_supply  startup    iload=2m temp=85   bias_a               2.0887e-07
fast_hot_low_supply  startup    iload=2m temp=85   bias_na              208.87
fast_hot_low_supply  startup    iload=2m temp=85   settle_us            16.765
fast_hot_low_supply  legs       as corner          i_10u                9.2351e-06
fast_hot_low_supply  legs       as corner          i_500u               0.00046196
fast_hot_low_supply  legs       as corner          i_1m                 0.00092341
fast_hot_low_supply  legs       as corner          i_1m5                0.0013849
fast_hot_low_supply  legs       as corner          vout_10u_v           1.1804
fast_hot_low_supply  legs       as corner          vout_500u_v          1.1791
fast_hot_low_supply  legs       as corner          vout_1m_v            1.1784
fast_hot_low_supply  legs       as corner          vout_1m5_v           1.1782
fast_hot_low_supply  legs       as corner          err_10u_pct          7.6491
fast_hot_low_supply  legs       as corner          err_500u_pct         7.6071
fast_hot_low_supply  legs       as corner          err_1m_pct           7.6591
fast_hot_low_supply  legs       as corner          err_1m5_pct          7.6759
fast_hot_low_supply  selftest   as corner          start_time           3.5303e-05
fast_hot_low_supply  selftest   as corner          done_time            0.00018251
fast_hot_low_supply  selftest   as corner          leg1_end             8.5507e-05
fast_hot_low_supply  selftest   as corner          leg2_end             0.00011751
fast_hot_low_supply  selftest   as corner          leg3_end             0.00014951
fast_hot_low_supply  selftest   as corner          leg4_end             0.00018151
fast_hot_low_supply  selftest   as corner          vout_idle            1.1735
fast_hot_low_supply  selftest   as corner          vout_leg1            1.1786
fast_hot_low_supply  selftest   as corner          vout_leg2            1.1781
fast_hot_low_supply  selftest   as corner          vout_leg3            1.1791
fast_hot_low_supply  selftest   as corner          vout_leg4            1.1798
fast_hot_low_supply  selftest   as corner          pass_v               1.5
fast_hot_low_supply  selftest   as corner          status0_v            0
fast_hot_low_supply  selftest   as corner          status1_v            0
fast_hot_low_supply  selftest   as corner          status2_v            0
fast_hot_low_supply  selftest   as corner          status3_v            0
fast_hot_low_supply  selftest   as corner          pass                 1
fast_hot_low_supply  selftest   as corner          cycles               148
fast_hot_low_supply  selftest   as corner          status               0
fast_hot_low_supply  loop       as corner          vout_op_v            1.1803
fast_hot_low_supply  loop       as corner          crossover_hz         29929
fast_hot_low_supply  loop       as corner          phase_loaded         -113.03
fast_hot_low_supply  loop       as corner          crossover_noload_hz  20972
fast_hot_low_supply  loop       as corner          phase_noload         -111.07
fast_hot_low_supply  loop       as corner          pm_deg               66.969
fast_hot_low_supply  loop       as corner          pm_noload_deg        68.932
fast_hot_low_supply  dc         as corner          vout_v               1.1803
fast_hot_low_supply  dc         as corner          vout_error_pct       1.6405
slow_passives_low    iq         as corner          iq_a                 -4.8516e-06
slow_passives_low    iq         as corner          vout_v               1.2119
slow_passives_low    iq         as corner          iq_ua                4.8516
slow_passives_low    iq         temp=85            iq_a                 -6.7244e-06
slow_passives_low    iq         temp=85            vout_v               1.1968
slow_passives_low    iq         temp=85            iq_ua                6.7244
slow_passives_low    step       as corner          vout_light           1.2119
slow_passives_low    step       as corner          vout_min             1.0459
slow_passives_low    step       as corner          undershoot_mv        166.01
slow_passives_low    loop       iload=10u          vout_op_v            1.2119
slow_passives_low    loop       iload=10u          crossover_hz         28813
slow_passives_low    loop       iload=10u          phase_loaded         -119.34
slow_passives_low    loop       iload=10u          crossover_noload_hz  20141
slow_passives_low    loop       iload=10u          phase_noload         -117.42
slow_passives_low    loop       iload=10u          pm_deg               60.659
slow_passives_low    loop       iload=10u          pm_noload_deg        62.576
slow_passives_low    loop       iload=2m           vout_op_v            1.2118
slow_passives_low    loop       iload=2m           crossover_hz         31818
slow_passives_low    loop       iload=2m           phase_loaded         -117.55
slow_passives_low    loop       iload=2m           crossover_noload_hz  20141
slow_passives_low    loop       iload=2m           phase_noload         -117.42
slow_passives_low    loop       iload=2m           pm_deg               62.445
slow_passives_low    loop       iload=2m           pm_noload_deg        62.576
slow_passives_low    startup    iload=0 temp=-20   en_final             1.5
slow_passives_low    startup    iload=0 temp=-20   time_enable          2.0036e-06
slow_passives_low    startup    iload=0 temp=-20   peak_v               1.2186
slow_passives_low    startup    iload=0 temp=-20   vout_v               1.2121
slow_passives_low    startup    iload=0 temp=-20   bias_a               2.0467e-07
slow_passives_low    startup    iload=0 temp=-20   bias_na              204.67
slow_passives_low    startup    iload=0 temp=-20   settle_us            17.424
slow_passives_low    startup    iload=0 temp=85    en_final             1.5
slow_passives_low    startup    iload=0 temp=85    time_enable          2.0036e-06
slow_passives_low    startup    iload=0 temp=85    peak_v               1.201
slow_passives_low    startup    iload=0 temp=85    vout_v               1.1967
slow_passives_low    startup    iload=0 temp=85    bias_a               2.7399e-07
slow_passives_low    startup    iload=0 temp=85    bias_na              273.99
slow_passives_low    startup    iload=0 temp=85    settle_us            12.571
slow_passives_low    startup    iload=2m temp=-20  en_final             1.498
slow_passives_low    startup    iload=2m temp=-20  time_enable          2.0036e-06
slow_passives_low    startup    iload=2m temp=-20  peak_v               1.2205
slow_passives_low    startup    iload=2m temp=-20  vout_v               1.2113
slow_passives_low    startup    iload=2m temp=-20  bias_a               2.0461e-07
slow_passives_low    startup    iload=2m temp=-20  bias_na              204.61
slow_passives_low    startup    iload=2m temp=-20  settle_us            14.971
slow_passives_low    startup    iload=2m temp=85   en_final             1.498
slow_passives_low    startup    iload=2m temp=85   time_enable          2.0036e-06
slow_passives_low    startup    iload=2m temp=85   peak_v               1.2074
slow_passives_low    startup    iload=2m temp=85   vout_v               1.1963
slow_passives_low    startup    iload=2m temp=85   bias_a               2.7394e-07
slow_passives_low    startup    iload=2m temp=85   bias_na              273.94
slow_passives_low    startup    iload=2m temp=85   settle_us            12.139
slow_passives_low    legs       as corner          i_10u                1.1897e-05
slow_passives_low    legs       as corner          i_500u               0.0005915
slow_passives_low    legs       as corner          i_1m                 0.0011827
slow_passives_low    legs       as corner          i_1m5                0.0017735
slow_passives_low    legs       as corner          vout_10u_v           1.2118
slow_passives_low    legs       as corner          vout_500u_v          1.2114
slow_passives_low    legs       as corner          vout_1m_v            1.2111
slow_passives_low    legs       as corner          vout_1m5_v           1.2108
slow_passives_low    legs       as corner          err_10u_pct          18.974
slow_passives_low    legs       as corner          err_500u_pct         18.299
slow_passives_low    legs       as corner          err_1m_pct           18.266
slow_passives_low    legs       as corner          err_1m5_pct          18.236
slow_passives_low    selftest   as corner          start_time           3.5304e-05
slow_passives_low    selftest   as corner          done_time            0.00018251
slow_passives_low    selftest   as corner          leg1_end             8.5509e-05
slow_passives_low    selftest   as corner          leg2_end             0.00011751
slow_passives_low    selftest   as corner          leg3_end             0.00014951
slow_passives_low    selftest   as corner          leg4_end             0.00018151
slow_passives_low    selftest   as corner          vout_idle            1.2184
slow_passives_low    selftest   as corner          vout_leg1            1.2117
slow_passives_low    selftest   as corner          vout_leg2            1.213
slow_passives_low    selftest   as corner          vout_leg3            1.2134
slow_passives_low    selftest   as corner          vout_leg4            1.2135
slow_passives_low    selftest   as corner          pass_v               1.5
slow_passives_low    selftest   as corner          status0_v            0
slow_passives_low    selftest   as corner          status1_v            0
slow_passives_low    selftest   as corner          status2_v            0
slow_passives_low    selftest   as corner          status3_v            0
slow_passives_low    selftest   as corner          pass                 1
slow_passives_low    selftest   as corner          cycles               148
slow_passives_low    selftest   as corner          status               0
slow_passives_low    loop       as corner          vout_op_v            1.2119
slow_passives_low    loop       as corner          crossover_hz         28813
slow_passives_low    loop       as corner          phase_loaded         -119.34
slow_passives_low    loop       as corner          crossover_noload_hz  20141
slow_passives_low    loop       as corner          phase_noload         -117.42
slow_passives_low    loop       as corner          pm_deg               60.659
slow_passives_low    loop       as corner          pm_noload_deg        62.576
slow_passives_low    dc         as corner          vout_v               1.2119
slow_passives_low    dc         as corner          vout_error_pct       0.9915
fast_passives_high   iq         as corner          iq_a                 -5.8855e-06
fast_passives_high   iq         as corner          vout_v               1.1819
fast_passives_high   iq         as corner          iq_ua                5.8854
fast_passives_high   iq         temp=85            iq_a                 -5.8855e-06
fast_passives_high   iq         temp=85            vout_v               1.1819
fast_passives_high   iq         temp=85            iq_ua                5.8854
fast_passives_high   step       as corner          vout_light           1.1813
fast_passives_high   step       as corner          vout_min             1.0261
fast_passives_high   step       as corner          undershoot_mv        155.12
fast_passives_high   loop       iload=10u          vout_op_v            1.1813
fast_passives_high   loop       iload=10u          crossover_hz         29871
fast_passives_high   loop       iload=10u          phase_loaded         -111.42
fast_passives_high   loop       iload=10u          crossover_noload_hz  21066
fast_passives_high   loop       iload=10u          phase_noload         -109.86
fast_passives_high   loop       iload=10u          pm_deg               68.581
fast_passives_high   loop       iload=10u          pm_noload_deg        70.135
fast_passives_high   loop       iload=2m           vout_op_v            1.1783
fast_passives_high   loop       iload=2m           crossover_hz         31059
fast_passives_high   loop       iload=2m           phase_loaded         -109.37
fast_passives_high   loop       iload=2m           crossover_noload_hz  21066
fast_passives_high   loop       iload=2m           phase_noload         -109.86
fast_passives_high   loop       iload=2m           pm_deg               70.625
fast_passives_high   loop       iload=2m           pm_noload_deg        70.135
fast_passives_high   startup    iload=0 temp=-20   en_final             1.95
fast_passives_high   startup    iload=0 temp=-20   time_enable          2.0021e-06
fast_passives_high   startup    iload=0 temp=-20   peak_v               1.2281
fast_passives_high   startup    iload=0 temp=-20   vout_v               1.2092
fast_passives_high   startup    iload=0 temp=-20   bias_a               1.4949e-07
fast_passives_high   startup    iload=0 temp=-20   bias_na              149.49
fast_passives_high   startup    iload=0 temp=-20   settle_us            22.372
fast_passives_high   startup    iload=0 temp=85    en_final             1.95
fast_passives_high   startup    iload=0 temp=85    time_enable          2.0022e-06
fast_passives_high   startup    iload=0 temp=85    peak_v               1.1937
fast_passives_high   startup    iload=0 temp=85    vout_v               1.1827
fast_passives_high   startup    iload=0 temp=85    bias_a               1.8903e-07
fast_passives_high   startup    iload=0 temp=85    bias_na              189.03
fast_passives_high   startup    iload=0 temp=85    settle_us            17.372
fast_passives_high   startup    iload=2m temp=-20  en_final             1.948
fast_passives_high   startup    iload=2m temp=-20  time_enable          2.0021e-06
fast_passives_high   startup    iload=2m temp=-20  peak_v               1.215
fast_passives_high   startup    iload=2m temp=-20  vout_v               1.2112
fast_passives_high   startup    iload=2m temp=-20  bias_a               1.4946e-07
fast_passives_high   startup    iload=2m temp=-20  bias_na              149.46
fast_passives_high   startup    iload=2m temp=-20  settle_us            17.429
fast_passives_high   startup    iload=2m temp=85   en_final             1.948
fast_passives_high   startup    iload=2m temp=85   time_enable          2.0022e-06
fast_passives_high   startup    iload=2m temp=85   peak_v               1.1885
fast_passives_high   startup    iload=2m temp=85   vout_v               1.1784
fast_passives_high   startup    iload=2m temp=85   bias_a               1.89e-07
fast_passives_high   startup    iload=2m temp=85   bias_na              189
fast_passives_high   startup    iload=2m temp=85   settle_us            14.767
fast_passives_high   legs       as corner          i_10u                8.1293e-06
fast_passives_high   legs       as corner          i_500u               0.00040687
fast_passives_high   legs       as corner          i_1m                 0.00081348
fast_passives_high   legs       as corner          i_1m5                0.0012199
fast_passives_high   legs       as corner          vout_10u_v           1.1812
fast_passives_high   legs       as corner          vout_500u_v          1.1794
fast_passives_high   legs       as corner          vout_1m_v            1.1791
fast_passives_high   legs       as corner          vout_1m5_v           1.1788
fast_passives_high   legs       as corner          err_10u_pct          18.707
fast_passives_high   legs       as corner          err_500u_pct         18.625
fast_passives_high   legs       as corner          err_1m_pct           18.652
fast_passives_high   legs       as corner          err_1m5_pct          18.674
fast_passives_high   selftest   as corner          start_time           3.5302e-05
fast_passives_high   selftest   as corner          done_time            0.00018251
fast_passives_high   selftest   as corner          leg1_end             8.5507e-05
fast_passives_high   selftest   as corner          leg2_end             0.00011751
fast_passives_high   selftest   as corner          leg3_end             0.00014951
fast_passives_high   selftest   as corner          leg4_end             0.00018151
fast_passives_high   selftest   as corner          vout_idle            1.1914
fast_passives_high   selftest   as corner          vout_leg1            1.1798
fast_passives_high   selftest   as corner          vout_leg2            1.1775
fast_passives_high   selftest   as corner          vout_leg3            1.1794
fast_passives_high   selftest   as corner          vout_leg4            1.1813
fast_passives_high   selftest   as corner          pass_v               1.95
fast_passives_high   selftest   as corner          status0_v            0
fast_passives_high   selftest   as corner          status1_v            0
fast_passives_high   selftest   as corner          status2_v            0
fast_passives_high   selftest   as corner          status3_v            0
fast_passives_high   selftest   as corner          pass                 1
fast_passives_high   selftest   as corner          cycles               148
fast_passives_high   selftest   as corner          status               0
fast_passives_high   loop       as corner          vout_op_v            1.1813
fast_passives_high   loop       as corner          crossover_hz         29871
fast_passives_high   loop       as corner          phase_loaded         -111.42
fast_passives_high   loop       as corner          crossover_noload_hz  21066
fast_passives_high   loop       as corner          phase_noload         -109.86
fast_passives_high   loop       as corner          pm_deg               68.581
fast_passives_high   loop       as corner          pm_noload_deg        70.135
fast_passives_high   dc         as corner          vout_v               1.1813
fast_passives_high   dc         as corner          vout_error_pct       1.5615
cold_passives_low    legs       as corner          i_10u                1.1817e-05
cold_passives_low    legs       as corner          i_500u               0.00059008
cold_passives_low    legs       as corner          i_1m                 0.0011802
cold_passives_low    legs       as corner          i_1m5                0.0017702
cold_passives_low    legs       as corner          vout_10u_v           1.2114
cold_passives_low    legs       as corner          vout_500u_v          1.2107
cold_passives_low    legs       as corner          vout_1m_v            1.2107
cold_passives_low    legs       as corner          vout_1m5_v           1.2107
cold_passives_low    legs       as corner          err_10u_pct          18.166
cold_passives_low    legs       as corner          err_500u_pct         18.017
cold_passives_low    legs       as corner          err_1m_pct           18.02
cold_passives_low    legs       as corner          err_1m5_pct          18.016
hot_passives_high    legs       as corner          i_10u                8.2457e-06
hot_passives_high    legs       as corner          i_500u               0.00041279
hot_passives_high    legs       as corner          i_1m                 0.00082549
hot_passives_high    legs       as corner          i_1m5                0.0012382
hot_passives_high    legs       as corner          vout_10u_v           1.1906
hot_passives_high    legs       as corner          vout_500u_v          1.1918
hot_passives_high    legs       as corner          vout_1m_v            1.1917
hot_passives_high    legs       as corner          vout_1m5_v           1.1916
hot_passives_high    legs       as corner          err_10u_pct          17.543
hot_passives_high    legs       as corner          err_500u_pct         17.442
hot_passives_high    legs       as corner          err_1m_pct           17.451
hot_passives_high    legs       as corner          err_1m5_pct          17.455
===================  =========  =================  ===================  ===========
