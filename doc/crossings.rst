Crossings
=========

Each block's shortest bench was run once, without mismatch, at the crossings of the
supply and temperature ranges that the signed-off corners leave out, by
``make crossings`` (``scripts/run_crossings.py`` with ``crossings/honbit_crossings.toml``).
The lines are what ``signoff sim`` printed, failures included; the figures are on the
schematic unless the line says otherwise.

``hold``
--------

ss_hot (ss, 0.75 V, 85 C, R and C wcs), ran, 2 s of wall time::

    hold ss_hot: hsnm_q0_mv=324.55, hsnm_q1_mv=324.55, hsnm_mv=324.55
    Not a sign-off. Configured netlists; runs in build/crossings/hold/ss_hot/spec

ff_cold (ff, 1.32 V, -20 C, R and C bcs), ran, 1 s of wall time::

    hold ff_cold: hsnm_q0_mv=477.6, hsnm_q1_mv=477.6, hsnm_mv=477.6
    Not a sign-off. Configured netlists; runs in build/crossings/hold/ff_cold/spec

ff_hot_low (ff, 0.75 V, 85 C, R and C bcs), ran, 1 s of wall time::

    hold ff_hot_low: hsnm_q0_mv=288.21, hsnm_q1_mv=288.21, hsnm_mv=288.21
    Not a sign-off. Configured netlists; runs in build/crossings/hold/ff_hot_low/spec

sf_hot (sf, 0.75 V, 85 C), ran, 1 s of wall time::

    hold sf_hot: hsnm_q0_mv=311.92, hsnm_q1_mv=311.92, hsnm_mv=311.92
    Not a sign-off. Configured netlists; runs in build/crossings/hold/sf_hot/spec

fs_cold (fs, 0.75 V, -20 C), ran, 1 s of wall time::

    hold fs_cold: hsnm_q0_mv=321.08, hsnm_q1_mv=321.08, hsnm_mv=321.08
    Not a sign-off. Configured netlists; runs in build/crossings/hold/fs_cold/spec

tt_rc_bcs (tt, 0.75 V, 25 C, R and C bcs), ran, 1 s of wall time::

    hold tt_rc_bcs: hsnm_q0_mv=326.2, hsnm_q1_mv=326.2, hsnm_mv=326.2
    Not a sign-off. Configured netlists; runs in build/crossings/hold/tt_rc_bcs/spec

tt_rc_wcs (tt, 0.75 V, 25 C, R and C wcs), ran, 1 s of wall time::

    hold tt_rc_wcs: hsnm_q0_mv=326.2, hsnm_q1_mv=326.2, hsnm_mv=326.2
    Not a sign-off. Configured netlists; runs in build/crossings/hold/tt_rc_wcs/spec

``wtp``
-------

ss_hot (ss, 0.75 V, 85 C, R and C wcs), ran, 6 s of wall time::

    wtp ss_hot: wtp_mv=224.92
    Not a sign-off. Schematic of honbit_rowdrv, honbit_coldrv, honbit_wdrv, honbit_pchg; runs in build/crossings/wtp/ss_hot/spec

ff_cold (ff, 1.32 V, -20 C, R and C bcs), ran, 8 s of wall time::

    wtp ff_cold: wtp_mv=731.65
    Not a sign-off. Schematic of honbit_rowdrv, honbit_coldrv, honbit_wdrv, honbit_pchg; runs in build/crossings/wtp/ff_cold/spec

ff_hot_low (ff, 0.75 V, 85 C, R and C bcs), ran, 5 s of wall time::

    wtp ff_hot_low: wtp_mv=335.72
    Not a sign-off. Schematic of honbit_rowdrv, honbit_coldrv, honbit_wdrv, honbit_pchg; runs in build/crossings/wtp/ff_hot_low/spec

sf_hot (sf, 0.75 V, 85 C), ran, 6 s of wall time::

    wtp sf_hot: wtp_mv=265.06
    Not a sign-off. Schematic of honbit_rowdrv, honbit_coldrv, honbit_wdrv, honbit_pchg; runs in build/crossings/wtp/sf_hot/spec

fs_cold (fs, 0.75 V, -20 C), ran, 6 s of wall time::

    wtp fs_cold: wtp_mv=212.33
    Not a sign-off. Schematic of honbit_rowdrv, honbit_coldrv, honbit_wdrv, honbit_pchg; runs in build/crossings/wtp/fs_cold/spec

tt_rc_bcs (tt, 0.75 V, 25 C, R and C bcs), ran, 6 s of wall time::

    wtp tt_rc_bcs: wtp_mv=237.58
    Not a sign-off. Schematic of honbit_rowdrv, honbit_coldrv, honbit_wdrv, honbit_pchg; runs in build/crossings/wtp/tt_rc_bcs/spec

tt_rc_wcs (tt, 0.75 V, 25 C, R and C wcs), ran, 6 s of wall time::

    wtp tt_rc_wcs: wtp_mv=237.6
    Not a sign-off. Schematic of honbit_rowdrv, honbit_coldrv, honbit_wdrv, honbit_pchg; runs in build/crossings/wtp/tt_rc_wcs/spec

``read``
--------

ss_hot (ss, 0.75 V, 85 C, R and C wcs), ran, 152 s of wall time::

    read ss_hot temp=-20 vdd=0.75: bl_0_e1=0.75393, vref_0=0.60013, vrefidle_0=0.6, blpeak_0=0.7617, margin_0=1.2728e-08, rd00_b3_e1=0.75, access_2=1.4516e-08, bl_2_e0=0.39359, vref_2=0.60014, vrefidle_2=0.6, blpeak_2=0.75903, margin_2=1.248e-08, rd02_b3_e0=8.666e-06, access_3=1.4354e-08, bl_3_e1=0.74897, vref_3=0.60014, vrefidle_3=0.6, blpeak_3=0.75929, margin_3=1.2417e-08, rd03_b3_e1=0.75, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=14.52, swing_mv=148.8, vref_move_mv=0.1446, bl_over_mv=11.7, sense_margin_ps=12420
    read ss_hot vdd=1.2: bl_0_e1=1.2168, vref_0=0.96044, vrefidle_0=0.96, blpeak_0=1.2309, margin_0=2.4723e-09, rd00_b3_e1=1.2045, access_2=2.7282e-09, bl_2_e0=0.6723, vref_2=0.96068, vrefidle_2=0.96001, blpeak_2=1.2224, margin_2=2.451e-09, rd02_b3_e0=1.4035e-05, access_3=2.7791e-09, bl_3_e1=1.2165, vref_3=0.96056, vrefidle_3=0.96, blpeak_3=1.2321, margin_3=2.4097e-09, rd03_b3_e1=1.2038, supply=1.2, errors=0, read_errors=0, cell_errors=0, read_ns=2.779, swing_mv=255.9, vref_move_mv=0.6669, bl_over_mv=32.09, sense_margin_ps=2410
    read ss_hot: bl_0_e1=0.75026, vref_0=0.60021, vrefidle_0=0.6, blpeak_0=0.76415, margin_0=9.5843e-09, rd00_b3_e1=0.74979, access_2=1.1121e-08, bl_2_e0=0.4134, vref_2=0.60018, vrefidle_2=0.6, blpeak_2=0.76178, margin_2=9.3954e-09, rd02_b3_e0=-1.1234e-07, access_3=1.1133e-08, bl_3_e1=0.74743, vref_3=0.60019, vrefidle_3=0.6, blpeak_3=0.76106, margin_3=9.3081e-09, rd03_b3_e1=0.74978, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=11.13, swing_mv=147.2, vref_move_mv=0.2145, bl_over_mv=14.15, sense_margin_ps=9308
    row read_access, met on the schematic: 14.52 ns (at most 15) at ss_hot temp=-20 vdd=0.75
    row read_access_1v2, met on the schematic: 2.779 ns (at most 4) at ss_hot vdd=1.2
    row sense_margin, met on the schematic: 9308 ps (at least 100) at ss_hot
    row sense_swing, met on the schematic: 147.2 mV (at least 90) at ss_hot
    Not a sign-off. Schematic of honbit_timer, honbit_rowdrv, honbit_sa, sg13g2_inv_1, sg13g2_nor3_1 and 15 more; runs in build/crossings/read/ss_hot/spec

ff_cold (ff, 1.32 V, -20 C, R and C bcs), ran, 150 s of wall time::

    read ff_cold temp=-20 vdd=0.75: bl_0_e1=0.76315, vref_0=0.60035, vrefidle_0=0.6, blpeak_0=0.77774, margin_0=5.224e-09, rd00_b3_e1=0.7499, access_2=6.0991e-09, bl_2_e0=0.46222, vref_2=0.60038, vrefidle_2=0.6, blpeak_2=0.7713, margin_2=5.2107e-09, rd02_b3_e0=-7.9541e-06, access_3=6.1312e-09, bl_3_e1=0.75612, vref_3=0.60036, vrefidle_3=0.6, blpeak_3=0.77181, margin_3=5.1453e-09, rd03_b3_e1=0.74989, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=6.131, swing_mv=138.2, vref_move_mv=0.3808, bl_over_mv=27.74, sense_margin_ps=5145
    read ff_cold vdd=1.2: bl_0_e1=1.2284, vref_0=0.9595, vrefidle_0=0.96, blpeak_0=1.2449, margin_0=1.5667e-09, rd00_b3_e1=1.1995, access_2=1.7553e-09, bl_2_e0=0.74072, vref_2=0.96095, vrefidle_2=0.96, blpeak_2=1.2342, margin_2=1.5561e-09, rd02_b3_e0=-1.7177e-05, access_3=1.7955e-09, bl_3_e1=1.2276, vref_3=0.96094, vrefidle_3=0.96, blpeak_3=1.245, margin_3=1.5288e-09, rd03_b3_e1=1.1995, supply=1.2, errors=0, read_errors=0, cell_errors=0, read_ns=1.795, swing_mv=220.2, vref_move_mv=0.9438, bl_over_mv=44.97, sense_margin_ps=1529
    read ff_cold: bl_0_e1=1.3532, vref_0=1.0543, vrefidle_0=1.056, blpeak_0=1.3732, margin_0=1.3202e-09, rd00_b3_e1=1.3197, access_2=1.4687e-09, bl_2_e0=0.81874, vref_2=1.0577, vrefidle_2=1.056, blpeak_2=1.3561, margin_2=1.3094e-09, rd02_b3_e0=-1.1838e-05, access_3=1.5055e-09, bl_3_e1=1.3532, vref_3=1.0575, vrefidle_3=1.056, blpeak_3=1.3728, margin_3=1.2883e-09, rd03_b3_e1=1.3198, supply=1.32, errors=0, read_errors=0, cell_errors=0, read_ns=1.506, swing_mv=239, vref_move_mv=1.737, bl_over_mv=53.18, sense_margin_ps=1288
    row read_access, met on the schematic: 6.131 ns (at most 15) at ff_cold temp=-20 vdd=0.75
    row read_access_1v2, met on the schematic: 1.795 ns (at most 4) at ff_cold vdd=1.2
    row sense_margin, met on the schematic: 1288 ps (at least 100) at ff_cold
    row sense_swing, met on the schematic: 239 mV (at least 90) at ff_cold
    Not a sign-off. Schematic of honbit_timer, honbit_rowdrv, honbit_sa, sg13g2_inv_1, sg13g2_nor3_1 and 15 more; runs in build/crossings/read/ff_cold/spec

ff_hot_low (ff, 0.75 V, 85 C, R and C bcs), ran, 141 s of wall time::

    read ff_hot_low temp=-20 vdd=0.75: bl_0_e1=0.76315, vref_0=0.60035, vrefidle_0=0.6, blpeak_0=0.77774, margin_0=5.224e-09, rd00_b3_e1=0.7499, access_2=6.0991e-09, bl_2_e0=0.46222, vref_2=0.60038, vrefidle_2=0.6, blpeak_2=0.7713, margin_2=5.2107e-09, rd02_b3_e0=-7.9541e-06, access_3=6.1312e-09, bl_3_e1=0.75612, vref_3=0.60036, vrefidle_3=0.6, blpeak_3=0.77181, margin_3=5.1453e-09, rd03_b3_e1=0.74989, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=6.131, swing_mv=138.2, vref_move_mv=0.3808, bl_over_mv=27.74, sense_margin_ps=5145
    read ff_hot_low vdd=1.2: bl_0_e1=1.2275, vref_0=0.96101, vrefidle_0=0.95999, blpeak_0=1.2445, margin_0=1.6465e-09, rd00_b3_e1=1.1988, access_2=1.8887e-09, bl_2_e0=0.75825, vref_2=0.96206, vrefidle_2=0.96002, blpeak_2=1.2289, margin_2=1.6342e-09, rd02_b3_e0=-1.1507e-05, access_3=1.9365e-09, bl_3_e1=1.228, vref_3=0.96235, vrefidle_3=0.96002, blpeak_3=1.2451, margin_3=1.6031e-09, rd03_b3_e1=1.1987, supply=1.2, errors=0, read_errors=0, cell_errors=0, read_ns=1.937, swing_mv=203.8, vref_move_mv=2.334, bl_over_mv=45.11, sense_margin_ps=1603
    read ff_hot_low: bl_0_e1=0.76615, vref_0=0.60046, vrefidle_0=0.59999, blpeak_0=0.77656, margin_0=4.4218e-09, rd00_b3_e1=0.74974, access_2=5.2456e-09, bl_2_e0=0.47754, vref_2=0.60046, vrefidle_2=0.6, blpeak_2=0.77319, margin_2=4.4064e-09, rd02_b3_e0=5.0512e-06, access_3=5.3161e-09, bl_3_e1=0.76137, vref_3=0.60044, vrefidle_3=0.60001, blpeak_3=0.77382, margin_3=4.3467e-09, rd03_b3_e1=0.74974, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=5.316, swing_mv=122.9, vref_move_mv=0.4711, bl_over_mv=26.56, sense_margin_ps=4347
    row read_access, met on the schematic: 6.131 ns (at most 15) at ff_hot_low temp=-20 vdd=0.75
    row read_access_1v2, met on the schematic: 1.937 ns (at most 4) at ff_hot_low vdd=1.2
    row sense_margin, met on the schematic: 4347 ps (at least 100) at ff_hot_low
    row sense_swing, met on the schematic: 122.9 mV (at least 90) at ff_hot_low
    Not a sign-off. Schematic of honbit_timer, honbit_rowdrv, honbit_sa, sg13g2_inv_1, sg13g2_nor3_1 and 15 more; runs in build/crossings/read/ff_hot_low/spec

sf_hot (sf, 0.75 V, 85 C), ran, 147 s of wall time::

    read sf_hot temp=-20 vdd=0.75: bl_0_e1=0.75995, vref_0=0.60024, vrefidle_0=0.6, blpeak_0=0.77582, margin_0=7.8677e-09, rd00_b3_e1=0.75, access_2=9.6836e-09, bl_2_e0=0.45955, vref_2=0.60023, vrefidle_2=0.6, blpeak_2=0.76651, margin_2=7.7149e-09, rd02_b3_e0=7.1297e-06, access_3=9.5885e-09, bl_3_e1=0.74897, vref_3=0.60027, vrefidle_3=0.6, blpeak_3=0.76684, margin_3=7.6856e-09, rd03_b3_e1=0.74999, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=9.684, swing_mv=140.7, vref_move_mv=0.2696, bl_over_mv=25.82, sense_margin_ps=7686
    read sf_hot vdd=1.2: bl_0_e1=1.2194, vref_0=0.96069, vrefidle_0=0.96, blpeak_0=1.2353, margin_0=1.9872e-09, rd00_b3_e1=1.2, access_2=2.2571e-09, bl_2_e0=0.74706, vref_2=0.96111, vrefidle_2=0.96001, blpeak_2=1.2276, margin_2=1.9657e-09, rd02_b3_e0=3.3415e-05, access_3=2.3068e-09, bl_3_e1=1.2201, vref_3=0.96122, vrefidle_3=0.96001, blpeak_3=1.2362, margin_3=1.9346e-09, rd03_b3_e1=1.1998, supply=1.2, errors=0, read_errors=0, cell_errors=0, read_ns=2.307, swing_mv=214, vref_move_mv=1.211, bl_over_mv=36.17, sense_margin_ps=1935
    read sf_hot: bl_0_e1=0.75522, vref_0=0.60033, vrefidle_0=0.6, blpeak_0=0.77183, margin_0=6.259e-09, rd00_b3_e1=0.74984, access_2=7.7347e-09, bl_2_e0=0.47523, vref_2=0.60035, vrefidle_2=0.6, blpeak_2=0.76773, margin_2=6.2082e-09, rd02_b3_e0=7.0454e-06, access_3=7.7343e-09, bl_3_e1=0.75095, vref_3=0.60035, vrefidle_3=0.6, blpeak_3=0.76886, margin_3=6.1204e-09, rd03_b3_e1=0.74984, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=7.735, swing_mv=125.1, vref_move_mv=0.3469, bl_over_mv=21.83, sense_margin_ps=6120
    row read_access, met on the schematic: 9.684 ns (at most 15) at sf_hot temp=-20 vdd=0.75
    row read_access_1v2, met on the schematic: 2.307 ns (at most 4) at sf_hot vdd=1.2
    row sense_margin, met on the schematic: 6120 ps (at least 100) at sf_hot
    row sense_swing, met on the schematic: 125.1 mV (at least 90) at sf_hot
    Not a sign-off. Schematic of honbit_timer, honbit_rowdrv, honbit_sa, sg13g2_inv_1, sg13g2_nor3_1 and 15 more; runs in build/crossings/read/sf_hot/spec

fs_cold (fs, 0.75 V, -20 C), ran, 173 s of wall time::

    read fs_cold temp=-20 vdd=0.75: bl_0_e1=0.75653, vref_0=0.60021, vrefidle_0=0.6, blpeak_0=0.76722, margin_0=8.3563e-09, rd00_b3_e1=0.74986, access_2=8.9861e-09, bl_2_e0=0.38634, vref_2=0.60021, vrefidle_2=0.6, blpeak_2=0.76128, margin_2=8.2012e-09, rd02_b3_e0=-1.3059e-05, access_3=9.0582e-09, bl_3_e1=0.75131, vref_3=0.60019, vrefidle_3=0.6, blpeak_3=0.76196, margin_3=8.1118e-09, rd03_b3_e1=0.74989, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=9.058, swing_mv=151.1, vref_move_mv=0.2105, bl_over_mv=17.22, sense_margin_ps=8112
    read fs_cold vdd=1.2: bl_0_e1=1.2256, vref_0=0.95956, vrefidle_0=0.96, blpeak_0=1.241, margin_0=1.9498e-09, rd00_b3_e1=1.1995, access_2=2.1046e-09, bl_2_e0=0.66454, vref_2=0.96062, vrefidle_2=0.96001, blpeak_2=1.2301, margin_2=1.9342e-09, rd02_b3_e0=-2.9873e-05, access_3=2.1487e-09, bl_3_e1=1.2235, vref_3=0.96074, vrefidle_3=0.96002, blpeak_3=1.2379, margin_3=1.8954e-09, rd03_b3_e1=1.1995, supply=1.2, errors=0, read_errors=0, cell_errors=0, read_ns=2.149, swing_mv=262.8, vref_move_mv=0.7209, bl_over_mv=41.05, sense_margin_ps=1895
    read fs_cold: bl_0_e1=0.75653, vref_0=0.60021, vrefidle_0=0.6, blpeak_0=0.76722, margin_0=8.3563e-09, rd00_b3_e1=0.74986, access_2=8.9861e-09, bl_2_e0=0.38634, vref_2=0.60021, vrefidle_2=0.6, blpeak_2=0.76128, margin_2=8.2012e-09, rd02_b3_e0=-1.3059e-05, access_3=9.0582e-09, bl_3_e1=0.75131, vref_3=0.60019, vrefidle_3=0.6, blpeak_3=0.76196, margin_3=8.1118e-09, rd03_b3_e1=0.74989, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=9.058, swing_mv=151.1, vref_move_mv=0.2105, bl_over_mv=17.22, sense_margin_ps=8112
    row read_access, met on the schematic: 9.058 ns (at most 15) at fs_cold temp=-20 vdd=0.75
    row read_access_1v2, met on the schematic: 2.149 ns (at most 4) at fs_cold vdd=1.2
    row sense_margin, met on the schematic: 8112 ps (at least 100) at fs_cold
    row sense_swing, met on the schematic: 151.1 mV (at least 90) at fs_cold
    Not a sign-off. Schematic of honbit_timer, honbit_rowdrv, honbit_sa, sg13g2_inv_1, sg13g2_nor3_1 and 15 more; runs in build/crossings/read/fs_cold/spec

tt_rc_bcs (tt, 0.75 V, 25 C, R and C bcs), ran, 165 s of wall time::

    read tt_rc_bcs temp=-20 vdd=0.75: bl_0_e1=0.76241, vref_0=0.60024, vrefidle_0=0.6, blpeak_0=0.77784, margin_0=7.8765e-09, rd00_b3_e1=0.74994, access_2=9.0067e-09, bl_2_e0=0.45383, vref_2=0.60023, vrefidle_2=0.6, blpeak_2=0.76822, margin_2=7.7256e-09, rd02_b3_e0=-1.6669e-06, access_3=8.9645e-09, bl_3_e1=0.75202, vref_3=0.60025, vrefidle_3=0.6, blpeak_3=0.76879, margin_3=7.6736e-09, rd03_b3_e1=0.74994, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=9.007, swing_mv=146.4, vref_move_mv=0.2493, bl_over_mv=27.84, sense_margin_ps=7674
    read tt_rc_bcs vdd=1.2: bl_0_e1=1.2277, vref_0=0.96008, vrefidle_0=0.96, blpeak_0=1.2428, margin_0=1.9376e-09, rd00_b3_e1=1.1995, access_2=2.1313e-09, bl_2_e0=0.73301, vref_2=0.96073, vrefidle_2=0.96, blpeak_2=1.2329, margin_2=1.9255e-09, rd02_b3_e0=-1.4789e-05, access_3=2.1815e-09, bl_3_e1=1.2253, vref_3=0.96075, vrefidle_3=0.96001, blpeak_3=1.2409, margin_3=1.9038e-09, rd03_b3_e1=1.1994, supply=1.2, errors=0, read_errors=0, cell_errors=0, read_ns=2.181, swing_mv=227.7, vref_move_mv=0.7419, bl_over_mv=42.78, sense_margin_ps=1904
    read tt_rc_bcs: bl_0_e1=0.76216, vref_0=0.60026, vrefidle_0=0.6, blpeak_0=0.77758, margin_0=7.0784e-09, rd00_b3_e1=0.74983, access_2=8.1337e-09, bl_2_e0=0.45804, vref_2=0.60027, vrefidle_2=0.6, blpeak_2=0.76935, margin_2=7.0278e-09, rd02_b3_e0=-1.1977e-05, access_3=8.1701e-09, bl_3_e1=0.75341, vref_3=0.60027, vrefidle_3=0.6, blpeak_3=0.7698, margin_3=6.9186e-09, rd03_b3_e1=0.74983, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=8.17, swing_mv=142.2, vref_move_mv=0.2686, bl_over_mv=27.58, sense_margin_ps=6919
    row read_access, met on the schematic: 9.007 ns (at most 15) at tt_rc_bcs temp=-20 vdd=0.75
    row read_access_1v2, met on the schematic: 2.181 ns (at most 4) at tt_rc_bcs vdd=1.2
    row sense_margin, met on the schematic: 6919 ps (at least 100) at tt_rc_bcs
    row sense_swing, met on the schematic: 142.2 mV (at least 90) at tt_rc_bcs
    Not a sign-off. Schematic of honbit_timer, honbit_rowdrv, honbit_sa, sg13g2_inv_1, sg13g2_nor3_1 and 15 more; runs in build/crossings/read/tt_rc_bcs/spec

tt_rc_wcs (tt, 0.75 V, 25 C, R and C wcs), ran, 189 s of wall time::

    read tt_rc_wcs temp=-20 vdd=0.75: bl_0_e1=0.75442, vref_0=0.6002, vrefidle_0=0.6, blpeak_0=0.76897, margin_0=8.0145e-09, rd00_b3_e1=0.74997, access_2=9.4035e-09, bl_2_e0=0.40454, vref_2=0.60023, vrefidle_2=0.6, blpeak_2=0.76418, margin_2=7.8628e-09, rd02_b3_e0=-2.6814e-06, access_3=9.4036e-09, bl_3_e1=0.74987, vref_3=0.60022, vrefidle_3=0.6, blpeak_3=0.76457, margin_3=7.8077e-09, rd03_b3_e1=0.74997, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=9.404, swing_mv=149.6, vref_move_mv=0.2285, bl_over_mv=18.97, sense_margin_ps=7808
    read tt_rc_wcs vdd=1.2: bl_0_e1=1.2197, vref_0=0.95993, vrefidle_0=0.96, blpeak_0=1.234, margin_0=1.9806e-09, rd00_b3_e1=1.1997, access_2=2.2155e-09, bl_2_e0=0.67005, vref_2=0.96062, vrefidle_2=0.96001, blpeak_2=1.2259, margin_2=1.9585e-09, rd02_b3_e0=-1.4806e-05, access_3=2.2644e-09, bl_3_e1=1.2204, vref_3=0.96081, vrefidle_3=0.96001, blpeak_3=1.2356, margin_3=1.9249e-09, rd03_b3_e1=1.1996, supply=1.2, errors=0, read_errors=0, cell_errors=0, read_ns=2.264, swing_mv=259.6, vref_move_mv=0.7968, bl_over_mv=35.61, sense_margin_ps=1925
    read tt_rc_wcs: bl_0_e1=0.7541, vref_0=0.60025, vrefidle_0=0.6, blpeak_0=0.76927, margin_0=7.225e-09, rd00_b3_e1=0.74982, access_2=8.5111e-09, bl_2_e0=0.4096, vref_2=0.60023, vrefidle_2=0.6, blpeak_2=0.76477, margin_2=7.1249e-09, rd02_b3_e0=-1.3186e-05, access_3=8.5774e-09, bl_3_e1=0.75019, vref_3=0.60027, vrefidle_3=0.6, blpeak_3=0.7652, margin_3=7.052e-09, rd03_b3_e1=0.74981, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=8.577, swing_mv=149.9, vref_move_mv=0.2716, bl_over_mv=19.27, sense_margin_ps=7052
    row read_access, met on the schematic: 9.404 ns (at most 15) at tt_rc_wcs temp=-20 vdd=0.75
    row read_access_1v2, met on the schematic: 2.264 ns (at most 4) at tt_rc_wcs vdd=1.2
    row sense_margin, met on the schematic: 7052 ps (at least 100) at tt_rc_wcs
    row sense_swing, met on the schematic: 149.9 mV (at least 90) at tt_rc_wcs
    Not a sign-off. Schematic of honbit_timer, honbit_rowdrv, honbit_sa, sg13g2_inv_1, sg13g2_nor3_1 and 15 more; runs in build/crossings/read/tt_rc_wcs/spec

``access``
----------

ss_hot (ss, 0.75 V, 85 C, R and C wcs), exit 1, 630 s of wall time::

    access ss_hot: ew00=-1.0017e-12, ew01=-1.1025e-12, er02=-1.2491e-12, rd02_b0_e1=0.74991, rd02_b1_e1=0.74991, rd02_b2_e1=0.74991, rd02_b3_e1=0.74991, er03=-1.1741e-12, rd03_b0_e1=0.74991, rd03_b1_e1=0.74991, rd03_b2_e1=0.74991, rd03_b3_e1=0.74991, er04=-1.456e-12, rd04_b0_e0=1.5957e-06, rd04_b1_e0=1.6014e-06, rd04_b2_e0=1.5996e-06, rd04_b3_e0=1.6157e-06, ew05=-1.0544e-12, ew06=-9.9187e-13, er07=-1.5069e-12, rd07_b0_e0=-1.2663e-05, rd07_b1_e0=-1.2658e-05, rd07_b2_e0=-1.266e-05, rd07_b3_e0=-1.2643e-05, er08=-1.2378e-12, rd08_b0_e1=0.7499, rd08_b1_e1=0.7499, rd08_b2_e1=0.7499, rd08_b3_e1=0.7499, q00_00_e1=0.75 and 267 more
    access ss_hot temp=25 vdd=0.6: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.45496e-07, timestep = 2.5e-21: trouble with node "vref", tran simulation(s) aborted; see build/crossings/access/ss_hot/spec/access/ss_hot_temp_25_vdd_0.6/run.log
    row function_corners, met on the schematic: 0 bits (at most 0) at ss_hot
    row function_0v6, not measured: 1 of 1 runs gave no value: at ss_hot temp=25 vdd=0.6, ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.45496e-07, timestep = 2.5e-21: trouble with node "vref", tran simulation(s) aborted; see build/crossings/access/ss_hot/spec/access/ss_hot_temp_25_vdd_0.6/run.log
    row phase_nonoverlap, met on the schematic: 1193 ps (at least 150) at ss_hot
    Not a sign-off. Schematic of sg13g2_inv_1, sg13g2_nor3_1, sg13g2_nor2b_1, sg13g2_and2_1, sg13g2_nand2b_1 and 15 more; runs in build/crossings/access/ss_hot/spec

ff_cold (ff, 1.32 V, -20 C, R and C bcs), exit 1, 879 s of wall time::

    access ff_cold: ew00=-1.9915e-12, ew01=-2.1881e-12, er02=-2.4135e-12, rd02_b0_e1=1.3196, rd02_b1_e1=1.3196, rd02_b2_e1=1.3196, rd02_b3_e1=1.3196, er03=-2.2869e-12, rd03_b0_e1=1.3197, rd03_b1_e1=1.3197, rd03_b2_e1=1.3197, rd03_b3_e1=1.3197, er04=-2.8121e-12, rd04_b0_e0=-1.4358e-05, rd04_b1_e0=-1.4347e-05, rd04_b2_e0=-1.4348e-05, rd04_b3_e0=-1.4352e-05, ew05=-2.0937e-12, ew06=-1.9694e-12, er07=-2.911e-12, rd07_b0_e0=-2.2146e-05, rd07_b1_e0=-2.2134e-05, rd07_b2_e0=-2.2135e-05, rd07_b3_e0=-2.214e-05, er08=-2.3979e-12, rd08_b0_e1=1.3196, rd08_b1_e1=1.3196, rd08_b2_e1=1.3196, rd08_b3_e1=1.3196, q00_00_e1=1.32 and 267 more
    access ff_cold temp=25 vdd=0.6: ew00=-8.289e-13, ew01=-9.1684e-13, er02=-1.0177e-12, rd02_b0_e1=0.59975, rd02_b1_e1=0.59975, rd02_b2_e1=0.59975, rd02_b3_e1=0.59975, er03=-9.6057e-13, rd03_b0_e1=0.59976, rd03_b1_e1=0.59976, rd03_b2_e1=0.59976, rd03_b3_e1=0.59976, er04=-1.1734e-12, rd04_b0_e0=-2.0546e-05, rd04_b1_e0=-2.0543e-05, rd04_b2_e0=-2.0546e-05, rd04_b3_e0=-2.0526e-05, ew05=-8.7259e-13, ew06=-8.2569e-13, er07=-1.2172e-12, rd07_b0_e0=-3.5821e-05, rd07_b1_e0=-3.5817e-05, rd07_b2_e0=-3.5821e-05, rd07_b3_e0=-3.5801e-05, er08=-1.0103e-12, rd08_b0_e1=0.59975, rd08_b1_e1=0.59975, rd08_b2_e1=0.59975, rd08_b3_e1=0.59975, q00_00_e1=0.6 and 267 more
    row function_corners, met on the schematic: 0 bits (at most 0) at ff_cold
    row function_0v6, met on the schematic: 0 bits (at most 0) at ff_cold temp=25 vdd=0.6
    row phase_nonoverlap, missed on the schematic: 116.7 ps (at least 150) at ff_cold
    Not a sign-off. Schematic of sg13g2_inv_1, sg13g2_nor3_1, sg13g2_nor2b_1, sg13g2_and2_1, sg13g2_nand2b_1 and 15 more; runs in build/crossings/access/ff_cold/spec

ff_hot_low (ff, 0.75 V, 85 C, R and C bcs), ran, 854 s of wall time::

    access ff_hot_low: ew00=-1.0978e-12, ew01=-1.2112e-12, er02=-1.3384e-12, rd02_b0_e1=0.74976, rd02_b1_e1=0.74976, rd02_b2_e1=0.74976, rd02_b3_e1=0.74976, er03=-1.2672e-12, rd03_b0_e1=0.74976, rd03_b1_e1=0.74976, rd03_b2_e1=0.74976, rd03_b3_e1=0.74976, er04=-1.5533e-12, rd04_b0_e0=5.5387e-06, rd04_b1_e0=5.5381e-06, rd04_b2_e0=5.5379e-06, rd04_b3_e0=5.5415e-06, ew05=-1.159e-12, ew06=-1.091e-12, er07=-1.6084e-12, rd07_b0_e0=2.0426e-06, rd07_b1_e0=2.0421e-06, rd07_b2_e0=2.0419e-06, rd07_b3_e0=2.0453e-06, er08=-1.3273e-12, rd08_b0_e1=0.74976, rd08_b1_e1=0.74976, rd08_b2_e1=0.74976, rd08_b3_e1=0.74976, q00_00_e1=0.74997 and 267 more
    access ff_hot_low temp=25 vdd=0.6: ew00=-8.289e-13, ew01=-9.1684e-13, er02=-1.0177e-12, rd02_b0_e1=0.59975, rd02_b1_e1=0.59975, rd02_b2_e1=0.59975, rd02_b3_e1=0.59975, er03=-9.6057e-13, rd03_b0_e1=0.59976, rd03_b1_e1=0.59976, rd03_b2_e1=0.59976, rd03_b3_e1=0.59976, er04=-1.1734e-12, rd04_b0_e0=-2.0546e-05, rd04_b1_e0=-2.0543e-05, rd04_b2_e0=-2.0546e-05, rd04_b3_e0=-2.0526e-05, ew05=-8.7259e-13, ew06=-8.2569e-13, er07=-1.2172e-12, rd07_b0_e0=-3.5821e-05, rd07_b1_e0=-3.5817e-05, rd07_b2_e0=-3.5821e-05, rd07_b3_e0=-3.5801e-05, er08=-1.0103e-12, rd08_b0_e1=0.59975, rd08_b1_e1=0.59975, rd08_b2_e1=0.59975, rd08_b3_e1=0.59975, q00_00_e1=0.6 and 267 more
    row function_corners, met on the schematic: 0 bits (at most 0) at ff_hot_low
    row function_0v6, met on the schematic: 0 bits (at most 0) at ff_hot_low temp=25 vdd=0.6
    row phase_nonoverlap, met on the schematic: 436.7 ps (at least 150) at ff_hot_low
    Not a sign-off. Schematic of sg13g2_inv_1, sg13g2_nor3_1, sg13g2_nor2b_1, sg13g2_and2_1, sg13g2_nand2b_1 and 15 more; runs in build/crossings/access/ff_hot_low/spec

sf_hot (sf, 0.75 V, 85 C), ran, 755 s of wall time::

    access sf_hot: ew00=-1.0403e-12, ew01=-1.1482e-12, er02=-1.2873e-12, rd02_b0_e1=0.74989, rd02_b1_e1=0.74989, rd02_b2_e1=0.74989, rd02_b3_e1=0.74989, er03=-1.2153e-12, rd03_b0_e1=0.74989, rd03_b1_e1=0.74989, rd03_b2_e1=0.74989, rd03_b3_e1=0.74989, er04=-1.4708e-12, rd04_b0_e0=6.2817e-06, rd04_b1_e0=6.2831e-06, rd04_b2_e0=6.2827e-06, rd04_b3_e0=6.2905e-06, ew05=-1.096e-12, ew06=-1.0326e-12, er07=-1.5258e-12, rd07_b0_e0=-1.5081e-06, rd07_b1_e0=-1.5065e-06, rd07_b2_e0=-1.5068e-06, rd07_b3_e0=-1.4992e-06, er08=-1.2774e-12, rd08_b0_e1=0.74989, rd08_b1_e1=0.74989, rd08_b2_e1=0.74989, rd08_b3_e1=0.74989, q00_00_e1=0.75 and 267 more
    access sf_hot temp=25 vdd=0.6: ew00=-7.67e-13, ew01=-7.2249e-14, er02=-6.9208e-13, rd02_b0_e1=0.59997, rd02_b1_e1=0.59997, rd02_b2_e1=0.59997, rd02_b3_e1=0.59997, er03=-3.0034e-13, rd03_b0_e1=0.60002, rd03_b1_e1=0.60002, rd03_b2_e1=0.60002, rd03_b3_e1=0.60002, er04=-7.2997e-13, rd04_b0_e0=3.4276e-06, rd04_b1_e0=3.404e-06, rd04_b2_e0=3.3891e-06, rd04_b3_e0=3.3786e-06, ew05=-3.7606e-13, ew06=-7.6531e-13, er07=-7.1322e-14, rd07_b0_e0=8.4872e-06, rd07_b1_e0=8.4902e-06, rd07_b2_e0=8.4911e-06, rd07_b3_e0=8.4927e-06, er08=-6.9345e-13, rd08_b0_e1=0.6, rd08_b1_e1=0.6, rd08_b2_e1=0.6, rd08_b3_e1=0.6, q00_00_e1=0.6 and 267 more
    row function_corners, met on the schematic: 0 bits (at most 0) at sf_hot
    row function_0v6, missed on the schematic: 4 bits (at most 0) at sf_hot temp=25 vdd=0.6
    row phase_nonoverlap, met on the schematic: 681.9 ps (at least 150) at sf_hot
    Not a sign-off. Schematic of sg13g2_inv_1, sg13g2_nor3_1, sg13g2_nor2b_1, sg13g2_and2_1, sg13g2_nand2b_1 and 15 more; runs in build/crossings/access/sf_hot/spec

fs_cold (fs, 0.75 V, -20 C), ran, 771 s of wall time::

    access fs_cold: ew00=-1.0184e-12, ew01=-1.1236e-12, er02=-1.2582e-12, rd02_b0_e1=0.74991, rd02_b1_e1=0.74991, rd02_b2_e1=0.74991, rd02_b3_e1=0.74991, er03=-1.1855e-12, rd03_b0_e1=0.7499, rd03_b1_e1=0.7499, rd03_b2_e1=0.7499, rd03_b3_e1=0.7499, er04=-1.487e-12, rd04_b0_e0=-1.4966e-05, rd04_b1_e0=-1.4965e-05, rd04_b2_e0=-1.4965e-05, rd04_b3_e0=-1.4964e-05, ew05=-1.0729e-12, ew06=-1.0103e-12, er07=-1.5369e-12, rd07_b0_e0=-1.9825e-05, rd07_b1_e0=-1.9824e-05, rd07_b2_e0=-1.9825e-05, rd07_b3_e0=-1.9823e-05, er08=-1.2498e-12, rd08_b0_e1=0.74991, rd08_b1_e1=0.74991, rd08_b2_e1=0.74991, rd08_b3_e1=0.74991, q00_00_e1=0.75 and 267 more
    access fs_cold temp=25 vdd=0.6: ew00=-6.6407e-13, ew01=-1.82e-13, er02=-7.0883e-13, rd02_b0_e1=0.60006, rd02_b1_e1=0.60006, rd02_b2_e1=0.60006, rd02_b3_e1=0.60006, er03=-2.8658e-13, rd03_b0_e1=0.59977, rd03_b1_e1=0.59977, rd03_b2_e1=0.59977, rd03_b3_e1=0.59977, er04=-7.7402e-13, rd04_b0_e0=-1.3818e-06, rd04_b1_e0=-1.4017e-06, rd04_b2_e0=-1.4069e-06, rd04_b3_e0=-1.4027e-06, ew05=-4.0167e-13, ew06=-6.764e-13, er07=-1.6519e-13, rd07_b0_e0=-9.2024e-06, rd07_b1_e0=-9.2022e-06, rd07_b2_e0=-9.2021e-06, rd07_b3_e0=-9.2014e-06, er08=-7.0368e-13, rd08_b0_e1=0.60005, rd08_b1_e1=0.60005, rd08_b2_e1=0.60005, rd08_b3_e1=0.60005, q00_00_e1=0.6 and 267 more
    row function_corners, met on the schematic: 0 bits (at most 0) at fs_cold
    row function_0v6, missed on the schematic: 4 bits (at most 0) at fs_cold temp=25 vdd=0.6
    row phase_nonoverlap, met on the schematic: 826.3 ps (at least 150) at fs_cold
    Not a sign-off. Schematic of sg13g2_inv_1, sg13g2_nor3_1, sg13g2_nor2b_1, sg13g2_and2_1, sg13g2_nand2b_1 and 15 more; runs in build/crossings/access/fs_cold/spec

tt_rc_bcs (tt, 0.75 V, 25 C, R and C bcs), ran, 848 s of wall time::

    access tt_rc_bcs: ew00=-1.0187e-12, ew01=-1.1288e-12, er02=-1.257e-12, rd02_b0_e1=0.7499, rd02_b1_e1=0.7499, rd02_b2_e1=0.7499, rd02_b3_e1=0.7499, er03=-1.1842e-12, rd03_b0_e1=0.74991, rd03_b1_e1=0.74991, rd03_b2_e1=0.74991, rd03_b3_e1=0.74991, er04=-1.4639e-12, rd04_b0_e0=-7.9305e-06, rd04_b1_e0=-7.9292e-06, rd04_b2_e0=-7.9299e-06, rd04_b3_e0=-7.9259e-06, ew05=-1.0758e-12, ew06=-1.0116e-12, er07=-1.5166e-12, rd07_b0_e0=-1.498e-05, rd07_b1_e0=-1.4979e-05, rd07_b2_e0=-1.4979e-05, rd07_b3_e0=-1.4975e-05, er08=-1.2472e-12, rd08_b0_e1=0.7499, rd08_b1_e1=0.7499, rd08_b2_e1=0.7499, rd08_b3_e1=0.7499, q00_00_e1=0.75 and 267 more
    access tt_rc_bcs temp=25 vdd=0.6: ew00=-7.6927e-13, ew01=-7.1324e-14, er02=-8.0065e-13, rd02_b0_e1=0.59994, rd02_b1_e1=0.59994, rd02_b2_e1=0.59994, rd02_b3_e1=0.59994, er03=-1.8544e-13, rd03_b0_e1=0.59991, rd03_b1_e1=0.59991, rd03_b2_e1=0.59991, rd03_b3_e1=0.59991, er04=-9.4723e-13, rd04_b0_e0=5.1206e-05, rd04_b1_e0=5.1197e-05, rd04_b2_e0=5.1192e-05, rd04_b3_e0=5.1189e-05, ew05=-1.8609e-13, ew06=-7.6481e-13, er07=-7.0605e-14, rd07_b0_e0=-4.9199e-06, rd07_b1_e0=-4.9194e-06, rd07_b2_e0=-4.9192e-06, rd07_b3_e0=-4.918e-06, er08=-7.9786e-13, rd08_b0_e1=0.59991, rd08_b1_e1=0.59991, rd08_b2_e1=0.59991, rd08_b3_e1=0.59991, q00_00_e1=0.6 and 267 more
    row function_corners, met on the schematic: 0 bits (at most 0) at tt_rc_bcs
    row function_0v6, missed on the schematic: 4 bits (at most 0) at tt_rc_bcs temp=25 vdd=0.6
    row phase_nonoverlap, met on the schematic: 591.3 ps (at least 150) at tt_rc_bcs
    Not a sign-off. Schematic of sg13g2_inv_1, sg13g2_nor3_1, sg13g2_nor2b_1, sg13g2_and2_1, sg13g2_nand2b_1 and 15 more; runs in build/crossings/access/tt_rc_bcs/spec

tt_rc_wcs (tt, 0.75 V, 25 C, R and C wcs), ran, 880 s of wall time::

    access tt_rc_wcs: ew00=-1.026e-12, ew01=-1.1311e-12, er02=-1.2747e-12, rd02_b0_e1=0.7499, rd02_b1_e1=0.7499, rd02_b2_e1=0.7499, rd02_b3_e1=0.7499, er03=-1.2011e-12, rd03_b0_e1=0.7499, rd03_b1_e1=0.7499, rd03_b2_e1=0.7499, rd03_b3_e1=0.7499, er04=-1.4849e-12, rd04_b0_e0=-7.9452e-06, rd04_b1_e0=-7.944e-06, rd04_b2_e0=-7.9446e-06, rd04_b3_e0=-7.94e-06, ew05=-1.0809e-12, ew06=-1.0176e-12, er07=-1.5369e-12, rd07_b0_e0=-1.4295e-05, rd07_b1_e0=-1.4295e-05, rd07_b2_e0=-1.4295e-05, rd07_b3_e0=-1.429e-05, er08=-1.2649e-12, rd08_b0_e1=0.7499, rd08_b1_e1=0.7499, rd08_b2_e1=0.7499, rd08_b3_e1=0.7499, q00_00_e1=0.75 and 267 more
    access tt_rc_wcs temp=25 vdd=0.6: ew00=-7.6933e-13, ew01=-7.493e-14, er02=-7.3801e-13, rd02_b0_e1=0.6, rd02_b1_e1=0.6, rd02_b2_e1=0.6, rd02_b3_e1=0.6, er03=-2.6106e-13, rd03_b0_e1=0.5999, rd03_b1_e1=0.5999, rd03_b2_e1=0.5999, rd03_b3_e1=0.5999, er04=-8.4676e-13, rd04_b0_e0=1.2381e-05, rd04_b1_e0=1.2321e-05, rd04_b2_e0=1.2243e-05, rd04_b3_e0=1.2151e-05, ew05=-3.0447e-13, ew06=-7.6429e-13, er07=-7.4551e-14, rd07_b0_e0=-5.4358e-06, rd07_b1_e0=-5.4352e-06, rd07_b2_e0=-5.435e-06, rd07_b3_e0=-5.4338e-06, er08=-7.4109e-13, rd08_b0_e1=0.60001, rd08_b1_e1=0.60002, rd08_b2_e1=0.60002, rd08_b3_e1=0.60002, q00_00_e1=0.6 and 267 more
    row function_corners, met on the schematic: 0 bits (at most 0) at tt_rc_wcs
    row function_0v6, missed on the schematic: 4 bits (at most 0) at tt_rc_wcs temp=25 vdd=0.6
    row phase_nonoverlap, met on the schematic: 884.3 ps (at least 150) at tt_rc_wcs
    Not a sign-off. Schematic of sg13g2_inv_1, sg13g2_nor3_1, sg13g2_nor2b_1, sg13g2_and2_1, sg13g2_nand2b_1 and 15 more; runs in build/crossings/access/tt_rc_wcs/spec
