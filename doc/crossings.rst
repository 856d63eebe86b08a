Crossings
=========

Each block's shortest bench was run once, without mismatch, at the crossings of the
supply and temperature ranges that the signed-off corners leave out, by
``make crossings`` (``scripts/run_crossings.py`` with ``crossings/honbit_crossings.toml``).
The lines are what ``signoff sim`` printed, failures included; the figures are on the
schematic unless the line says otherwise.

``hold``
--------

ss_hot (ss, 0.75 V, 85 C, R and C wcs), ran, 1 s of wall time::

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

ff_cold (ff, 1.32 V, -20 C, R and C bcs), ran, 7 s of wall time::

    wtp ff_cold: wtp_mv=731.65
    Not a sign-off. Schematic of honbit_rowdrv, honbit_coldrv, honbit_wdrv, honbit_pchg; runs in build/crossings/wtp/ff_cold/spec

ff_hot_low (ff, 0.75 V, 85 C, R and C bcs), ran, 6 s of wall time::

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

ss_hot (ss, 0.75 V, 85 C, R and C wcs), ran, 304 s of wall time::

    read ss_hot temp=-20 vdd=0.75: bl_0_e1=0.75644, vref_0=0.60017, vrefidle_0=0.6, blpeak_0=0.76282, margin_0=1.2721e-08, rd00_b3_e1=0.75001, access_2=1.4376e-08, bl_2_e0=0.39487, vref_2=0.60017, vrefidle_2=0.6, blpeak_2=0.75933, margin_2=1.2345e-08, rd02_b3_e0=8.9022e-06, access_3=1.4204e-08, bl_3_e1=0.75432, vref_3=0.60017, vrefidle_3=0.6, blpeak_3=0.76062, margin_3=1.2396e-08, rd03_b3_e1=0.75001, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=14.38, swing_mv=154.2, vref_move_mv=0.1721, bl_over_mv=12.82, sense_margin_ps=12340
    read ss_hot vdd=1.2: bl_0_e1=1.2156, vref_0=0.96026, vrefidle_0=0.96, blpeak_0=1.231, margin_0=2.5003e-09, rd00_b3_e1=1.2048, access_2=2.7054e-09, bl_2_e0=0.67047, vref_2=0.96057, vrefidle_2=0.96, blpeak_2=1.215, margin_2=2.4659e-09, rd02_b3_e0=2.3281e-05, access_3=2.7592e-09, bl_3_e1=1.216, vref_3=0.96056, vrefidle_3=0.95999, blpeak_3=1.2315, margin_3=2.4406e-09, rd03_b3_e1=1.2041, supply=1.2, errors=0, read_errors=0, cell_errors=0, read_ns=2.759, swing_mv=255.3, vref_move_mv=0.5691, bl_over_mv=31.47, sense_margin_ps=2441
    read ss_hot: bl_0_e1=0.75104, vref_0=0.60022, vrefidle_0=0.6, blpeak_0=0.75895, margin_0=9.5698e-09, rd00_b3_e1=0.7499, access_2=1.0982e-08, bl_2_e0=0.41072, vref_2=0.60021, vrefidle_2=0.6, blpeak_2=0.75864, margin_2=9.4063e-09, rd02_b3_e0=2.0538e-06, access_3=1.0971e-08, bl_3_e1=0.75067, vref_3=0.60021, vrefidle_3=0.6, blpeak_3=0.75875, margin_3=9.3538e-09, rd03_b3_e1=0.7499, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=10.98, swing_mv=150.5, vref_move_mv=0.2196, bl_over_mv=8.946, sense_margin_ps=9354
    row read_access, met on the schematic: 14.38 ns (at most 15) at ss_hot temp=-20 vdd=0.75
    row read_access_1v2, met on the schematic: 2.759 ns (at most 4) at ss_hot vdd=1.2
    row sense_margin, met on the schematic: 9354 ps (at least 100) at ss_hot
    row sense_swing, met on the schematic: 150.5 mV (at least 90) at ss_hot
    Not a sign-off. Schematic of honbit_timer, honbit_rowdrv, honbit_sa, sg13g2_inv_1, sg13g2_nor3_1 and 15 more; runs in build/crossings/read/ss_hot/spec

ff_cold (ff, 1.32 V, -20 C, R and C bcs), ran, 285 s of wall time::

    read ff_cold temp=-20 vdd=0.75: bl_0_e1=0.75602, vref_0=0.60038, vrefidle_0=0.6, blpeak_0=0.76723, margin_0=5.2652e-09, rd00_b3_e1=0.74993, access_2=6.0137e-09, bl_2_e0=0.45636, vref_2=0.60038, vrefidle_2=0.6, blpeak_2=0.76571, margin_2=5.1767e-09, rd02_b3_e0=-6.2673e-06, access_3=6.0502e-09, bl_3_e1=0.75355, vref_3=0.6004, vrefidle_3=0.6, blpeak_3=0.76601, margin_3=5.1631e-09, rd03_b3_e1=0.74993, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=6.05, swing_mv=144, vref_move_mv=0.3951, bl_over_mv=17.23, sense_margin_ps=5163
    read ff_cold vdd=1.2: bl_0_e1=1.2218, vref_0=0.95924, vrefidle_0=0.96, blpeak_0=1.2394, margin_0=1.5729e-09, rd00_b3_e1=1.1996, access_2=1.7458e-09, bl_2_e0=0.7356, vref_2=0.96098, vrefidle_2=0.96, blpeak_2=1.2214, margin_2=1.5574e-09, rd02_b3_e0=-1.8876e-05, access_3=1.787e-09, bl_3_e1=1.2219, vref_3=0.96099, vrefidle_3=0.96, blpeak_3=1.2396, margin_3=1.5392e-09, rd03_b3_e1=1.1996, supply=1.2, errors=0, read_errors=0, cell_errors=0, read_ns=1.787, swing_mv=225.4, vref_move_mv=0.9828, bl_over_mv=39.58, sense_margin_ps=1539
    read ff_cold: bl_0_e1=1.3464, vref_0=1.0538, vrefidle_0=1.056, blpeak_0=1.3667, margin_0=1.3264e-09, rd00_b3_e1=1.3198, access_2=1.4672e-09, bl_2_e0=0.81151, vref_2=1.0575, vrefidle_2=1.056, blpeak_2=1.3427, margin_2=1.3145e-09, rd02_b3_e0=-1.4576e-05, access_3=1.504e-09, bl_3_e1=1.3466, vref_3=1.0573, vrefidle_3=1.056, blpeak_3=1.3675, margin_3=1.2982e-09, rd03_b3_e1=1.3198, supply=1.32, errors=0, read_errors=0, cell_errors=0, read_ns=1.504, swing_mv=245.9, vref_move_mv=2.196, bl_over_mv=47.51, sense_margin_ps=1298
    row read_access, met on the schematic: 6.05 ns (at most 15) at ff_cold temp=-20 vdd=0.75
    row read_access_1v2, met on the schematic: 1.787 ns (at most 4) at ff_cold vdd=1.2
    row sense_margin, met on the schematic: 1298 ps (at least 100) at ff_cold
    row sense_swing, met on the schematic: 245.9 mV (at least 90) at ff_cold
    Not a sign-off. Schematic of honbit_timer, honbit_rowdrv, honbit_sa, sg13g2_inv_1, sg13g2_nor3_1 and 15 more; runs in build/crossings/read/ff_cold/spec

ff_hot_low (ff, 0.75 V, 85 C, R and C bcs), ran, 285 s of wall time::

    read ff_hot_low temp=-20 vdd=0.75: bl_0_e1=0.75602, vref_0=0.60038, vrefidle_0=0.6, blpeak_0=0.76723, margin_0=5.2652e-09, rd00_b3_e1=0.74993, access_2=6.0137e-09, bl_2_e0=0.45636, vref_2=0.60038, vrefidle_2=0.6, blpeak_2=0.76571, margin_2=5.1767e-09, rd02_b3_e0=-6.2673e-06, access_3=6.0502e-09, bl_3_e1=0.75355, vref_3=0.6004, vrefidle_3=0.6, blpeak_3=0.76601, margin_3=5.1631e-09, rd03_b3_e1=0.74993, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=6.05, swing_mv=144, vref_move_mv=0.3951, bl_over_mv=17.23, sense_margin_ps=5163
    read ff_hot_low vdd=1.2: bl_0_e1=1.223, vref_0=0.96047, vrefidle_0=0.95999, blpeak_0=1.2411, margin_0=1.6543e-09, rd00_b3_e1=1.199, access_2=1.879e-09, bl_2_e0=0.75199, vref_2=0.96173, vrefidle_2=0.96002, blpeak_2=1.2169, margin_2=1.6404e-09, rd02_b3_e0=-1.5236e-05, access_3=1.9239e-09, bl_3_e1=1.2228, vref_3=0.96173, vrefidle_3=0.96002, blpeak_3=1.2412, margin_3=1.6197e-09, rd03_b3_e1=1.199, supply=1.2, errors=0, read_errors=0, cell_errors=0, read_ns=1.924, swing_mv=209.7, vref_move_mv=1.716, bl_over_mv=41.2, sense_margin_ps=1620
    read ff_hot_low: bl_0_e1=0.75908, vref_0=0.60047, vrefidle_0=0.59999, blpeak_0=0.76814, margin_0=4.4454e-09, rd00_b3_e1=0.74976, access_2=5.1832e-09, bl_2_e0=0.47142, vref_2=0.60047, vrefidle_2=0.60001, blpeak_2=0.76354, margin_2=4.4054e-09, rd02_b3_e0=5.4361e-06, access_3=5.2516e-09, bl_3_e1=0.75601, vref_3=0.60046, vrefidle_3=0.60001, blpeak_3=0.76522, margin_3=4.3611e-09, rd03_b3_e1=0.74976, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=5.252, swing_mv=129, vref_move_mv=0.4812, bl_over_mv=18.14, sense_margin_ps=4361
    row read_access, met on the schematic: 6.05 ns (at most 15) at ff_hot_low temp=-20 vdd=0.75
    row read_access_1v2, met on the schematic: 1.924 ns (at most 4) at ff_hot_low vdd=1.2
    row sense_margin, met on the schematic: 4361 ps (at least 100) at ff_hot_low
    row sense_swing, met on the schematic: 129 mV (at least 90) at ff_hot_low
    Not a sign-off. Schematic of honbit_timer, honbit_rowdrv, honbit_sa, sg13g2_inv_1, sg13g2_nor3_1 and 15 more; runs in build/crossings/read/ff_hot_low/spec

sf_hot (sf, 0.75 V, 85 C), ran, 295 s of wall time::

    read sf_hot temp=-20 vdd=0.75: bl_0_e1=0.75453, vref_0=0.60029, vrefidle_0=0.6, blpeak_0=0.76801, margin_0=7.8973e-09, rd00_b3_e1=0.75002, access_2=9.5297e-09, bl_2_e0=0.45834, vref_2=0.60029, vrefidle_2=0.6, blpeak_2=0.76461, margin_2=7.7166e-09, rd02_b3_e0=1.204e-05, access_3=9.4434e-09, bl_3_e1=0.74942, vref_3=0.6003, vrefidle_3=0.6, blpeak_3=0.76529, margin_3=7.7196e-09, rd03_b3_e1=0.75002, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=9.53, swing_mv=142, vref_move_mv=0.298, bl_over_mv=18.01, sense_margin_ps=7717
    read sf_hot vdd=1.2: bl_0_e1=1.2156, vref_0=0.96036, vrefidle_0=0.96, blpeak_0=1.2324, margin_0=2.0043e-09, rd00_b3_e1=1.2003, access_2=2.2476e-09, bl_2_e0=0.74346, vref_2=0.96088, vrefidle_2=0.96, blpeak_2=1.2157, margin_2=1.9815e-09, rd02_b3_e0=2.2819e-05, access_3=2.2907e-09, bl_3_e1=1.2165, vref_3=0.96093, vrefidle_3=0.96001, blpeak_3=1.2335, margin_3=1.9582e-09, rd03_b3_e1=1.2002, supply=1.2, errors=0, read_errors=0, cell_errors=0, read_ns=2.291, swing_mv=217.4, vref_move_mv=0.9289, bl_over_mv=33.48, sense_margin_ps=1958
    read sf_hot: bl_0_e1=0.75104, vref_0=0.60036, vrefidle_0=0.6, blpeak_0=0.76396, margin_0=6.2971e-09, rd00_b3_e1=0.74989, access_2=7.6192e-09, bl_2_e0=0.47195, vref_2=0.60036, vrefidle_2=0.6, blpeak_2=0.76279, margin_2=6.2174e-09, rd02_b3_e0=6.0481e-06, access_3=7.6191e-09, bl_3_e1=0.7493, vref_3=0.60036, vrefidle_3=0.6, blpeak_3=0.76319, margin_3=6.1857e-09, rd03_b3_e1=0.74989, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=7.619, swing_mv=128.4, vref_move_mv=0.3643, bl_over_mv=13.96, sense_margin_ps=6186
    row read_access, met on the schematic: 9.53 ns (at most 15) at sf_hot temp=-20 vdd=0.75
    row read_access_1v2, met on the schematic: 2.291 ns (at most 4) at sf_hot vdd=1.2
    row sense_margin, met on the schematic: 6186 ps (at least 100) at sf_hot
    row sense_swing, met on the schematic: 128.4 mV (at least 90) at sf_hot
    Not a sign-off. Schematic of honbit_timer, honbit_rowdrv, honbit_sa, sg13g2_inv_1, sg13g2_nor3_1 and 15 more; runs in build/crossings/read/sf_hot/spec

fs_cold (fs, 0.75 V, -20 C), ran, 300 s of wall time::

    read fs_cold temp=-20 vdd=0.75: bl_0_e1=0.75424, vref_0=0.60019, vrefidle_0=0.6, blpeak_0=0.76152, margin_0=8.3204e-09, rd00_b3_e1=0.74991, access_2=8.8685e-09, bl_2_e0=0.38761, vref_2=0.60019, vrefidle_2=0.6, blpeak_2=0.75916, margin_2=8.1531e-09, rd02_b3_e0=-1.3917e-05, access_3=8.933e-09, bl_3_e1=0.75327, vref_3=0.60019, vrefidle_3=0.6, blpeak_3=0.7606, margin_3=8.1202e-09, rd03_b3_e1=0.74991, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=8.933, swing_mv=153.1, vref_move_mv=0.1945, bl_over_mv=11.52, sense_margin_ps=8120
    read fs_cold vdd=1.2: bl_0_e1=1.2199, vref_0=0.95948, vrefidle_0=0.96, blpeak_0=1.2363, margin_0=1.9628e-09, rd00_b3_e1=1.1995, access_2=2.0947e-09, bl_2_e0=0.65981, vref_2=0.9606, vrefidle_2=0.96, blpeak_2=1.2157, margin_2=1.9411e-09, rd02_b3_e0=-3.6973e-05, access_3=2.1455e-09, bl_3_e1=1.2191, vref_3=0.96056, vrefidle_3=0.96001, blpeak_3=1.2357, margin_3=1.9208e-09, rd03_b3_e1=1.1996, supply=1.2, errors=0, read_errors=0, cell_errors=0, read_ns=2.146, swing_mv=258.5, vref_move_mv=0.5959, bl_over_mv=36.35, sense_margin_ps=1921
    read fs_cold: bl_0_e1=0.75424, vref_0=0.60019, vrefidle_0=0.6, blpeak_0=0.76152, margin_0=8.3204e-09, rd00_b3_e1=0.74991, access_2=8.8685e-09, bl_2_e0=0.38761, vref_2=0.60019, vrefidle_2=0.6, blpeak_2=0.75916, margin_2=8.1531e-09, rd02_b3_e0=-1.3917e-05, access_3=8.933e-09, bl_3_e1=0.75327, vref_3=0.60019, vrefidle_3=0.6, blpeak_3=0.7606, margin_3=8.1202e-09, rd03_b3_e1=0.74991, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=8.933, swing_mv=153.1, vref_move_mv=0.1945, bl_over_mv=11.52, sense_margin_ps=8120
    row read_access, met on the schematic: 8.933 ns (at most 15) at fs_cold temp=-20 vdd=0.75
    row read_access_1v2, met on the schematic: 2.146 ns (at most 4) at fs_cold vdd=1.2
    row sense_margin, met on the schematic: 8120 ps (at least 100) at fs_cold
    row sense_swing, met on the schematic: 153.1 mV (at least 90) at fs_cold
    Not a sign-off. Schematic of honbit_timer, honbit_rowdrv, honbit_sa, sg13g2_inv_1, sg13g2_nor3_1 and 15 more; runs in build/crossings/read/fs_cold/spec

tt_rc_bcs (tt, 0.75 V, 25 C, R and C bcs), ran, 306 s of wall time::

    read tt_rc_bcs temp=-20 vdd=0.75: bl_0_e1=0.75566, vref_0=0.60028, vrefidle_0=0.6, blpeak_0=0.76794, margin_0=7.8487e-09, rd00_b3_e1=0.74998, access_2=8.8563e-09, bl_2_e0=0.4504, vref_2=0.60028, vrefidle_2=0.6, blpeak_2=0.76407, margin_2=7.672e-09, rd02_b3_e0=-3.76e-06, access_3=8.8349e-09, bl_3_e1=0.75079, vref_3=0.60027, vrefidle_3=0.6, blpeak_3=0.76432, margin_3=7.6707e-09, rd03_b3_e1=0.74998, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=8.856, swing_mv=149.9, vref_move_mv=0.2846, bl_over_mv=17.94, sense_margin_ps=7671
    read tt_rc_bcs vdd=1.2: bl_0_e1=1.2202, vref_0=0.95996, vrefidle_0=0.96, blpeak_0=1.2361, margin_0=1.9597e-09, rd00_b3_e1=1.1996, access_2=2.1205e-09, bl_2_e0=0.72872, vref_2=0.9607, vrefidle_2=0.96, blpeak_2=1.2193, margin_2=1.9364e-09, rd02_b3_e0=-1.709e-05, access_3=2.168e-09, bl_3_e1=1.2197, vref_3=0.96069, vrefidle_3=0.96001, blpeak_3=1.2359, margin_3=1.9159e-09, rd03_b3_e1=1.1996, supply=1.2, errors=0, read_errors=0, cell_errors=0, read_ns=2.168, swing_mv=232, vref_move_mv=0.6985, bl_over_mv=36.05, sense_margin_ps=1916
    read tt_rc_bcs: bl_0_e1=0.75454, vref_0=0.6003, vrefidle_0=0.6, blpeak_0=0.76632, margin_0=7.0969e-09, rd00_b3_e1=0.74991, access_2=8.0603e-09, bl_2_e0=0.45426, vref_2=0.6003, vrefidle_2=0.6, blpeak_2=0.76347, margin_2=6.9724e-09, rd02_b3_e0=-8.695e-06, access_3=8.0869e-09, bl_3_e1=0.75132, vref_3=0.60028, vrefidle_3=0.6, blpeak_3=0.76387, margin_3=6.9536e-09, rd03_b3_e1=0.74991, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=8.087, swing_mv=146, vref_move_mv=0.2986, bl_over_mv=16.32, sense_margin_ps=6954
    row read_access, met on the schematic: 8.856 ns (at most 15) at tt_rc_bcs temp=-20 vdd=0.75
    row read_access_1v2, met on the schematic: 2.168 ns (at most 4) at tt_rc_bcs vdd=1.2
    row sense_margin, met on the schematic: 6954 ps (at least 100) at tt_rc_bcs
    row sense_swing, met on the schematic: 146 mV (at least 90) at tt_rc_bcs
    Not a sign-off. Schematic of honbit_timer, honbit_rowdrv, honbit_sa, sg13g2_inv_1, sg13g2_nor3_1 and 15 more; runs in build/crossings/read/tt_rc_bcs/spec

tt_rc_wcs (tt, 0.75 V, 25 C, R and C wcs), ran, 308 s of wall time::

    read tt_rc_wcs temp=-20 vdd=0.75: bl_0_e1=0.75181, vref_0=0.60024, vrefidle_0=0.6, blpeak_0=0.75976, margin_0=8.0091e-09, rd00_b3_e1=0.74997, access_2=9.2577e-09, bl_2_e0=0.40462, vref_2=0.60025, vrefidle_2=0.6, blpeak_2=0.75877, margin_2=7.8343e-09, rd02_b3_e0=-3.4464e-06, access_3=9.2418e-09, bl_3_e1=0.75068, vref_3=0.60024, vrefidle_3=0.6, blpeak_3=0.75887, margin_3=7.8262e-09, rd03_b3_e1=0.74997, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=9.258, swing_mv=150.4, vref_move_mv=0.2539, bl_over_mv=9.764, sense_margin_ps=7826
    read tt_rc_wcs vdd=1.2: bl_0_e1=1.2173, vref_0=0.9598, vrefidle_0=0.96, blpeak_0=1.2332, margin_0=1.9982e-09, rd00_b3_e1=1.1999, access_2=2.2029e-09, bl_2_e0=0.66862, vref_2=0.96065, vrefidle_2=0.96001, blpeak_2=1.2152, margin_2=1.9733e-09, rd02_b3_e0=-1.5424e-05, access_3=2.2528e-09, bl_3_e1=1.2175, vref_3=0.96063, vrefidle_3=0.96001, blpeak_3=1.2339, margin_3=1.9521e-09, rd03_b3_e1=1.1999, supply=1.2, errors=0, read_errors=0, cell_errors=0, read_ns=2.253, swing_mv=256.9, vref_move_mv=0.6436, bl_over_mv=33.92, sense_margin_ps=1952
    read tt_rc_wcs: bl_0_e1=0.75105, vref_0=0.60027, vrefidle_0=0.6, blpeak_0=0.75885, margin_0=7.2433e-09, rd00_b3_e1=0.7499, access_2=8.4197e-09, bl_2_e0=0.40967, vref_2=0.60027, vrefidle_2=0.6, blpeak_2=0.75853, margin_2=7.1195e-09, rd02_b3_e0=-7.7176e-06, access_3=8.4453e-09, bl_3_e1=0.75037, vref_3=0.60026, vrefidle_3=0.6, blpeak_3=0.75864, margin_3=7.0884e-09, rd03_b3_e1=0.7499, supply=0.75, errors=0, read_errors=0, cell_errors=0, read_ns=8.445, swing_mv=150.1, vref_move_mv=0.2699, bl_over_mv=8.846, sense_margin_ps=7088
    row read_access, met on the schematic: 9.258 ns (at most 15) at tt_rc_wcs temp=-20 vdd=0.75
    row read_access_1v2, met on the schematic: 2.253 ns (at most 4) at tt_rc_wcs vdd=1.2
    row sense_margin, met on the schematic: 7088 ps (at least 100) at tt_rc_wcs
    row sense_swing, met on the schematic: 150.1 mV (at least 90) at tt_rc_wcs
    Not a sign-off. Schematic of honbit_timer, honbit_rowdrv, honbit_sa, sg13g2_inv_1, sg13g2_nor3_1 and 15 more; runs in build/crossings/read/tt_rc_wcs/spec

``access``
----------

ss_hot (ss, 0.75 V, 85 C, R and C wcs), exit 1, 370 s of wall time::

    access ss_hot: ew00=-1.0095e-12, ew01=-1.112e-12, er02=-1.2563e-12, rd02_b0_e1=0.7499, rd02_b1_e1=0.7499, rd02_b2_e1=0.7499, rd02_b3_e1=0.7499, er03=-1.1857e-12, rd03_b0_e1=0.74993, rd03_b1_e1=0.74993, rd03_b2_e1=0.74993, rd03_b3_e1=0.74993, er04=-1.4647e-12, rd04_b0_e0=8.3323e-07, rd04_b1_e0=1.4852e-06, rd04_b2_e0=1.5517e-06, rd04_b3_e0=1.0241e-06, ew05=-1.0617e-12, ew06=-1.0041e-12, er07=-1.5158e-12, rd07_b0_e0=-1.3922e-05, rd07_b1_e0=-1.2407e-05, rd07_b2_e0=-1.2243e-05, rd07_b3_e0=-1.2811e-05, er08=-1.2497e-12, rd08_b0_e1=0.74993, rd08_b1_e1=0.74993, rd08_b2_e1=0.74993, rd08_b3_e1=0.74993, q00_00_e1=0.75 and 267 more
    access ss_hot temp=25 vdd=0.6: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.395e-09, timestep = 2.5e-21: trouble with node "vref", tran simulation(s) aborted; see build/crossings/access/ss_hot/spec/access/ss_hot_temp_25_vdd_0.6/run.log
    row function_corners, met on the schematic: 0 bits (at most 0) at ss_hot
    row function_0v6, not measured: 1 of 1 runs gave no value: at ss_hot temp=25 vdd=0.6, ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.395e-09, timestep = 2.5e-21: trouble with node "vref", tran simulation(s) aborted; see build/crossings/access/ss_hot/spec/access/ss_hot_temp_25_vdd_0.6/run.log
    row phase_nonoverlap, met on the schematic: 1481 ps (at least 150) at ss_hot
    Not a sign-off. Schematic of sg13g2_inv_1, sg13g2_nor3_1, sg13g2_nor2b_1, sg13g2_and2_1, sg13g2_nand2b_1 and 15 more; runs in build/crossings/access/ss_hot/spec

ff_cold (ff, 1.32 V, -20 C, R and C bcs), ran, 630 s of wall time::

    access ff_cold: ew00=-2.0082e-12, ew01=-2.1968e-12, er02=-2.4323e-12, rd02_b0_e1=1.3199, rd02_b1_e1=1.3199, rd02_b2_e1=1.3199, rd02_b3_e1=1.3199, er03=-2.3076e-12, rd03_b0_e1=1.3198, rd03_b1_e1=1.3198, rd03_b2_e1=1.3198, rd03_b3_e1=1.3198, er04=-2.8283e-12, rd04_b0_e0=-1.5605e-05, rd04_b1_e0=-1.5579e-05, rd04_b2_e0=-1.558e-05, rd04_b3_e0=-1.5575e-05, ew05=-2.1057e-12, ew06=-1.9815e-12, er07=-2.9259e-12, rd07_b0_e0=-2.3698e-05, rd07_b1_e0=-2.3669e-05, rd07_b2_e0=-2.367e-05, rd07_b3_e0=-2.3666e-05, er08=-2.4194e-12, rd08_b0_e1=1.3198, rd08_b1_e1=1.3198, rd08_b2_e1=1.3198, rd08_b3_e1=1.3198, q00_00_e1=1.32 and 267 more
    access ff_cold temp=25 vdd=0.6: ew00=-8.3286e-13, ew01=-9.1737e-13, er02=-1.0284e-12, rd02_b0_e1=0.59975, rd02_b1_e1=0.59974, rd02_b2_e1=0.59974, rd02_b3_e1=0.59974, er03=-9.693e-13, rd03_b0_e1=0.59974, rd03_b1_e1=0.59974, rd03_b2_e1=0.59974, rd03_b3_e1=0.59974, er04=-1.1772e-12, rd04_b0_e0=-3.1751e-05, rd04_b1_e0=-3.4224e-05, rd04_b2_e0=-3.4558e-05, rd04_b3_e0=-3.516e-05, ew05=-8.752e-13, ew06=-8.293e-13, er07=-1.2227e-12, rd07_b0_e0=-2.4149e-05, rd07_b1_e0=-2.0669e-05, rd07_b2_e0=-2.0182e-05, rd07_b3_e0=-1.9615e-05, er08=-1.0189e-12, rd08_b0_e1=0.59976, rd08_b1_e1=0.59975, rd08_b2_e1=0.59975, rd08_b3_e1=0.59975, q00_00_e1=0.6 and 267 more
    row function_corners, met on the schematic: 0 bits (at most 0) at ff_cold
    row function_0v6, met on the schematic: 0 bits (at most 0) at ff_cold temp=25 vdd=0.6
    row phase_nonoverlap, met on the schematic: 168.4 ps (at least 150) at ff_cold
    Not a sign-off. Schematic of sg13g2_inv_1, sg13g2_nor3_1, sg13g2_nor2b_1, sg13g2_and2_1, sg13g2_nand2b_1 and 15 more; runs in build/crossings/access/ff_cold/spec

ff_hot_low (ff, 0.75 V, 85 C, R and C bcs), ran, 616 s of wall time::

    access ff_hot_low: ew00=-1.0939e-12, ew01=-1.2266e-12, er02=-1.3555e-12, rd02_b0_e1=0.74976, rd02_b1_e1=0.74976, rd02_b2_e1=0.74976, rd02_b3_e1=0.74976, er03=-1.2817e-12, rd03_b0_e1=0.74976, rd03_b1_e1=0.74976, rd03_b2_e1=0.74976, rd03_b3_e1=0.74976, er04=-1.5438e-12, rd04_b0_e0=5.5395e-06, rd04_b1_e0=5.5389e-06, rd04_b2_e0=5.5378e-06, rd04_b3_e0=5.5328e-06, ew05=-1.1648e-12, ew06=-1.1139e-12, er07=-1.6066e-12, rd07_b0_e0=1.8372e-06, rd07_b1_e0=1.8369e-06, rd07_b2_e0=1.8355e-06, rd07_b3_e0=1.8305e-06, er08=-1.341e-12, rd08_b0_e1=0.74976, rd08_b1_e1=0.74976, rd08_b2_e1=0.74976, rd08_b3_e1=0.74976, q00_00_e1=0.74997 and 267 more
    access ff_hot_low temp=25 vdd=0.6: ew00=-8.3286e-13, ew01=-9.1737e-13, er02=-1.0284e-12, rd02_b0_e1=0.59975, rd02_b1_e1=0.59974, rd02_b2_e1=0.59974, rd02_b3_e1=0.59974, er03=-9.693e-13, rd03_b0_e1=0.59974, rd03_b1_e1=0.59974, rd03_b2_e1=0.59974, rd03_b3_e1=0.59974, er04=-1.1772e-12, rd04_b0_e0=-3.1751e-05, rd04_b1_e0=-3.4224e-05, rd04_b2_e0=-3.4558e-05, rd04_b3_e0=-3.516e-05, ew05=-8.752e-13, ew06=-8.293e-13, er07=-1.2227e-12, rd07_b0_e0=-2.4149e-05, rd07_b1_e0=-2.0669e-05, rd07_b2_e0=-2.0182e-05, rd07_b3_e0=-1.9615e-05, er08=-1.0189e-12, rd08_b0_e1=0.59976, rd08_b1_e1=0.59975, rd08_b2_e1=0.59975, rd08_b3_e1=0.59975, q00_00_e1=0.6 and 267 more
    row function_corners, met on the schematic: 0 bits (at most 0) at ff_hot_low
    row function_0v6, met on the schematic: 0 bits (at most 0) at ff_hot_low temp=25 vdd=0.6
    row phase_nonoverlap, met on the schematic: 609.3 ps (at least 150) at ff_hot_low
    Not a sign-off. Schematic of sg13g2_inv_1, sg13g2_nor3_1, sg13g2_nor2b_1, sg13g2_and2_1, sg13g2_nand2b_1 and 15 more; runs in build/crossings/access/ff_hot_low/spec

sf_hot (sf, 0.75 V, 85 C), exit 1, 520 s of wall time::

    access sf_hot: ew00=-1.0513e-12, ew01=-1.1544e-12, er02=-1.3021e-12, rd02_b0_e1=0.74988, rd02_b1_e1=0.74988, rd02_b2_e1=0.74988, rd02_b3_e1=0.74988, er03=-1.2276e-12, rd03_b0_e1=0.74989, rd03_b1_e1=0.74989, rd03_b2_e1=0.74989, rd03_b3_e1=0.74989, er04=-1.4812e-12, rd04_b0_e0=6.6069e-06, rd04_b1_e0=6.6046e-06, rd04_b2_e0=6.6032e-06, rd04_b3_e0=6.6055e-06, ew05=-1.1038e-12, ew06=-1.0417e-12, er07=-1.5373e-12, rd07_b0_e0=-1.274e-06, rd07_b1_e0=-1.2759e-06, rd07_b2_e0=-1.2776e-06, rd07_b3_e0=-1.2746e-06, er08=-1.2879e-12, rd08_b0_e1=0.74989, rd08_b1_e1=0.74989, rd08_b2_e1=0.74989, rd08_b3_e1=0.74989, q00_00_e1=0.75 and 267 more
    access sf_hot temp=25 vdd=0.6: ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.21987e-07, timestep = 2.5e-21: trouble with node "vref", tran simulation(s) aborted; see build/crossings/access/sf_hot/spec/access/sf_hot_temp_25_vdd_0.6/run.log
    row function_corners, met on the schematic: 0 bits (at most 0) at sf_hot
    row function_0v6, not measured: 1 of 1 runs gave no value: at sf_hot temp=25 vdd=0.6, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.21987e-07, timestep = 2.5e-21: trouble with node "vref", tran simulation(s) aborted; see build/crossings/access/sf_hot/spec/access/sf_hot_temp_25_vdd_0.6/run.log
    row phase_nonoverlap, met on the schematic: 900.1 ps (at least 150) at sf_hot
    Not a sign-off. Schematic of sg13g2_inv_1, sg13g2_nor3_1, sg13g2_nor2b_1, sg13g2_and2_1, sg13g2_nand2b_1 and 15 more; runs in build/crossings/access/sf_hot/spec

fs_cold (fs, 0.75 V, -20 C), exit 1, 432 s of wall time::

    access fs_cold: ew00=-1.0261e-12, ew01=-1.1294e-12, er02=-1.2688e-12, rd02_b0_e1=0.7499, rd02_b1_e1=0.7499, rd02_b2_e1=0.7499, rd02_b3_e1=0.7499, er03=-1.1982e-12, rd03_b0_e1=0.7499, rd03_b1_e1=0.7499, rd03_b2_e1=0.7499, rd03_b3_e1=0.7499, er04=-1.4921e-12, rd04_b0_e0=-1.0899e-05, rd04_b1_e0=-1.1397e-05, rd04_b2_e0=-1.145e-05, rd04_b3_e0=-1.132e-05, ew05=-1.0801e-12, ew06=-1.0173e-12, er07=-1.5427e-12, rd07_b0_e0=-1.9998e-05, rd07_b1_e0=-1.9871e-05, rd07_b2_e0=-1.986e-05, rd07_b3_e0=-1.9962e-05, er08=-1.2584e-12, rd08_b0_e1=0.74991, rd08_b1_e1=0.74991, rd08_b2_e1=0.74991, rd08_b3_e1=0.74991, q00_00_e1=0.75 and 267 more
    access fs_cold temp=25 vdd=0.6: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.85678e-07, timestep = 2.5e-21: trouble with node "vref", tran simulation(s) aborted; see build/crossings/access/fs_cold/spec/access/fs_cold_temp_25_vdd_0.6/run.log
    row function_corners, met on the schematic: 0 bits (at most 0) at fs_cold
    row function_0v6, not measured: 1 of 1 runs gave no value: at fs_cold temp=25 vdd=0.6, ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.85678e-07, timestep = 2.5e-21: trouble with node "vref", tran simulation(s) aborted; see build/crossings/access/fs_cold/spec/access/fs_cold_temp_25_vdd_0.6/run.log
    row phase_nonoverlap, met on the schematic: 1121 ps (at least 150) at fs_cold
    Not a sign-off. Schematic of sg13g2_inv_1, sg13g2_nor3_1, sg13g2_nor2b_1, sg13g2_and2_1, sg13g2_nand2b_1 and 15 more; runs in build/crossings/access/fs_cold/spec

tt_rc_bcs (tt, 0.75 V, 25 C, R and C bcs), ran, 530 s of wall time::

    access tt_rc_bcs: ew00=-1.0272e-12, ew01=-1.1327e-12, er02=-1.2672e-12, rd02_b0_e1=0.74988, rd02_b1_e1=0.74988, rd02_b2_e1=0.74988, rd02_b3_e1=0.74988, er03=-1.1927e-12, rd03_b0_e1=0.74991, rd03_b1_e1=0.74991, rd03_b2_e1=0.74991, rd03_b3_e1=0.74991, er04=-1.4714e-12, rd04_b0_e0=-1.0589e-05, rd04_b1_e0=-1.0584e-05, rd04_b2_e0=-1.0584e-05, rd04_b3_e0=-1.0584e-05, ew05=-1.0813e-12, ew06=-1.0188e-12, er07=-1.5246e-12, rd07_b0_e0=-1.4701e-05, rd07_b1_e0=-1.4695e-05, rd07_b2_e0=-1.4698e-05, rd07_b3_e0=-1.4698e-05, er08=-1.2564e-12, rd08_b0_e1=0.74989, rd08_b1_e1=0.74989, rd08_b2_e1=0.74989, rd08_b3_e1=0.74989, q00_00_e1=0.75 and 267 more
    access tt_rc_bcs temp=25 vdd=0.6: ew00=-7.717e-13, ew01=-7.2818e-14, er02=-7.9157e-13, rd02_b0_e1=0.6001, rd02_b1_e1=0.6001, rd02_b2_e1=0.6001, rd02_b3_e1=0.60011, er03=-1.982e-13, rd03_b0_e1=0.59991, rd03_b1_e1=0.59991, rd03_b2_e1=0.59991, rd03_b3_e1=0.59991, er04=-9.3395e-13, rd04_b0_e0=-0.0001389, rd04_b1_e0=-0.00013914, rd04_b2_e0=-0.00013987, rd04_b3_e0=-0.00014071, ew05=-2.0252e-13, ew06=-7.6722e-13, er07=-7.2863e-14, rd07_b0_e0=-5.1226e-06, rd07_b1_e0=-5.1266e-06, rd07_b2_e0=-5.1276e-06, rd07_b3_e0=-5.1344e-06, er08=-7.9949e-13, rd08_b0_e1=0.59998, rd08_b1_e1=0.59998, rd08_b2_e1=0.59998, rd08_b3_e1=0.59998, q00_00_e1=0.6 and 267 more
    row function_corners, met on the schematic: 0 bits (at most 0) at tt_rc_bcs
    row function_0v6, missed on the schematic: 4 bits (at most 0) at tt_rc_bcs temp=25 vdd=0.6
    row phase_nonoverlap, met on the schematic: 844.7 ps (at least 150) at tt_rc_bcs
    Not a sign-off. Schematic of sg13g2_inv_1, sg13g2_nor3_1, sg13g2_nor2b_1, sg13g2_and2_1, sg13g2_nand2b_1 and 15 more; runs in build/crossings/access/tt_rc_bcs/spec

tt_rc_wcs (tt, 0.75 V, 25 C, R and C wcs), ran, 499 s of wall time::

    access tt_rc_wcs: ew00=-1.0358e-12, ew01=-1.1374e-12, er02=-1.2837e-12, rd02_b0_e1=0.74989, rd02_b1_e1=0.74989, rd02_b2_e1=0.74989, rd02_b3_e1=0.74989, er03=-1.2122e-12, rd03_b0_e1=0.74989, rd03_b1_e1=0.74989, rd03_b2_e1=0.74989, rd03_b3_e1=0.74989, er04=-1.4919e-12, rd04_b0_e0=-7.1043e-06, rd04_b1_e0=-7.0992e-06, rd04_b2_e0=-7.0988e-06, rd04_b3_e0=-7.0949e-06, ew05=-1.0889e-12, ew06=-1.026e-12, er07=-1.5443e-12, rd07_b0_e0=-1.4571e-05, rd07_b1_e0=-1.4567e-05, rd07_b2_e0=-1.4566e-05, rd07_b3_e0=-1.4563e-05, er08=-1.2761e-12, rd08_b0_e1=0.74988, rd08_b1_e1=0.74988, rd08_b2_e1=0.74988, rd08_b3_e1=0.74988, q00_00_e1=0.75 and 267 more
    access tt_rc_wcs temp=25 vdd=0.6: ew00=-7.731e-13, ew01=-7.6494e-14, er02=-7.3453e-13, rd02_b0_e1=0.6, rd02_b1_e1=0.6, rd02_b2_e1=0.6, rd02_b3_e1=0.59999, er03=-2.7207e-13, rd03_b0_e1=0.59991, rd03_b1_e1=0.59991, rd03_b2_e1=0.59991, rd03_b3_e1=0.59991, er04=-8.2449e-13, rd04_b0_e0=2.5042e-05, rd04_b1_e0=2.4928e-05, rd04_b2_e0=2.4691e-05, rd04_b3_e0=2.4549e-05, ew05=-3.3379e-13, ew06=-7.6913e-13, er07=-7.6808e-14, rd07_b0_e0=-4.7084e-06, rd07_b1_e0=-4.7123e-06, rd07_b2_e0=-4.7137e-06, rd07_b3_e0=-4.7212e-06, er08=-7.3877e-13, rd08_b0_e1=0.59999, rd08_b1_e1=0.59999, rd08_b2_e1=0.59999, rd08_b3_e1=0.59999, q00_00_e1=0.6 and 267 more
    row function_corners, met on the schematic: 0 bits (at most 0) at tt_rc_wcs
    row function_0v6, missed on the schematic: 4 bits (at most 0) at tt_rc_wcs temp=25 vdd=0.6
    row phase_nonoverlap, met on the schematic: 1110 ps (at least 150) at tt_rc_wcs
    Not a sign-off. Schematic of sg13g2_inv_1, sg13g2_nor3_1, sg13g2_nor2b_1, sg13g2_and2_1, sg13g2_nand2b_1 and 15 more; runs in build/crossings/access/tt_rc_wcs/spec
