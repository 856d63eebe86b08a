* critical column 15 of the sampled benches: rows 14 and 15 with their drivers and the other 14
* rows on one idle driver, the write driver, precharge and column driver, and the idle drivers
* of the core as the strobes' loads

* column 15: rows 14 and 15 with their drivers, the other 14 rows on one idle driver
xrow14 row_sel14 wlen rwlen wl14 rwl14 vdd vdd 0 honbit_rowdrv
xrow15 row_sel15 wlen rwlen wl15 rwl15 vdd vdd 0 honbit_rowdrv
xrowidle row_sel_idle wlen rwlen wl_idle rwl_idle vdd vdd 0 honbit_rowdrv
xc14 bl blb wl14 wwl rwl14 rgnd q14 qb14 vdd 0 honbit_cell12t
xc15 bl blb wl15 wwl rwl15 rgnd q15 qb15 vdd 0 honbit_cell12t
xc0 bl blb wl_idle wwl rwl_idle rgnd q0 qb0 vdd 0 honbit_cell12t
xc1 bl blb wl_idle wwl rwl_idle rgnd q1 qb1 vdd 0 honbit_cell12t
xc2 bl blb wl_idle wwl rwl_idle rgnd q2 qb2 vdd 0 honbit_cell12t
xc3 bl blb wl_idle wwl rwl_idle rgnd q3 qb3 vdd 0 honbit_cell12t
xc4 bl blb wl_idle wwl rwl_idle rgnd q4 qb4 vdd 0 honbit_cell12t
xc5 bl blb wl_idle wwl rwl_idle rgnd q5 qb5 vdd 0 honbit_cell12t
xc6 bl blb wl_idle wwl rwl_idle rgnd q6 qb6 vdd 0 honbit_cell12t
xc7 bl blb wl_idle wwl rwl_idle rgnd q7 qb7 vdd 0 honbit_cell12t
xc8 bl blb wl_idle wwl rwl_idle rgnd q8 qb8 vdd 0 honbit_cell12t
xc9 bl blb wl_idle wwl rwl_idle rgnd q9 qb9 vdd 0 honbit_cell12t
xc10 bl blb wl_idle wwl rwl_idle rgnd q10 qb10 vdd 0 honbit_cell12t
xc11 bl blb wl_idle wwl rwl_idle rgnd q11 qb11 vdd 0 honbit_cell12t
xc12 bl blb wl_idle wwl rwl_idle rgnd q12 qb12 vdd 0 honbit_cell12t
xc13 bl blb wl_idle wwl rwl_idle rgnd q13 qb13 vdd 0 honbit_cell12t
xcol word_sel3 wwlen rgnden wwl rgnd vdd 0 honbit_coldrv
xwdrv wdata word_sel3 wlen bl blb vdd 0 honbit_wdrv
xpchg word_sel3 rel relw bl blb vdd 0 honbit_pchg

* word lines of the 15 other cells of rows 14 and 15 (WL 2.6 fF, RWL 1.5 fF a cell)
xwlload14 wl14 0 cparasitic c=39f
xwlload15 wl15 0 cparasitic c=39f
xrwlload14 rwl14 0 cparasitic c=22.5f
xrwlload15 rwl15 0 cparasitic c=22.5f

* the other 13 row drivers and 15 column peripheries, idle, as the strobes' loads
xrowload0 vss_src wlen rwlen wl_load0 rwl_load0 vdd vdd 0 honbit_rowdrv
xrowload1 vss_src wlen rwlen wl_load1 rwl_load1 vdd vdd 0 honbit_rowdrv
xrowload2 vss_src wlen rwlen wl_load2 rwl_load2 vdd vdd 0 honbit_rowdrv
xrowload3 vss_src wlen rwlen wl_load3 rwl_load3 vdd vdd 0 honbit_rowdrv
xrowload4 vss_src wlen rwlen wl_load4 rwl_load4 vdd vdd 0 honbit_rowdrv
xrowload5 vss_src wlen rwlen wl_load5 rwl_load5 vdd vdd 0 honbit_rowdrv
xrowload6 vss_src wlen rwlen wl_load6 rwl_load6 vdd vdd 0 honbit_rowdrv
xrowload7 vss_src wlen rwlen wl_load7 rwl_load7 vdd vdd 0 honbit_rowdrv
xrowload8 vss_src wlen rwlen wl_load8 rwl_load8 vdd vdd 0 honbit_rowdrv
xrowload9 vss_src wlen rwlen wl_load9 rwl_load9 vdd vdd 0 honbit_rowdrv
xrowload10 vss_src wlen rwlen wl_load10 rwl_load10 vdd vdd 0 honbit_rowdrv
xrowload11 vss_src wlen rwlen wl_load11 rwl_load11 vdd vdd 0 honbit_rowdrv
xrowload12 vss_src wlen rwlen wl_load12 rwl_load12 vdd vdd 0 honbit_rowdrv
xcolload0 word_sel_idle wwlen rgnden wwl_load0 rgnd_load0 vdd 0 honbit_coldrv
xwdrvload0 vss_src word_sel_idle wlen bl_load0 blb_load0 vdd 0 honbit_wdrv
xpchgload0 word_sel_idle rel relw bl_load0 blb_load0 vdd 0 honbit_pchg
xcolload1 word_sel_idle wwlen rgnden wwl_load1 rgnd_load1 vdd 0 honbit_coldrv
xwdrvload1 vss_src word_sel_idle wlen bl_load1 blb_load1 vdd 0 honbit_wdrv
xpchgload1 word_sel_idle rel relw bl_load1 blb_load1 vdd 0 honbit_pchg
xcolload2 word_sel_idle wwlen rgnden wwl_load2 rgnd_load2 vdd 0 honbit_coldrv
xwdrvload2 vss_src word_sel_idle wlen bl_load2 blb_load2 vdd 0 honbit_wdrv
xpchgload2 word_sel_idle rel relw bl_load2 blb_load2 vdd 0 honbit_pchg
xcolload3 word_sel_idle wwlen rgnden wwl_load3 rgnd_load3 vdd 0 honbit_coldrv
xwdrvload3 vss_src word_sel_idle wlen bl_load3 blb_load3 vdd 0 honbit_wdrv
xpchgload3 word_sel_idle rel relw bl_load3 blb_load3 vdd 0 honbit_pchg
xcolload4 word_sel_idle wwlen rgnden wwl_load4 rgnd_load4 vdd 0 honbit_coldrv
xwdrvload4 vss_src word_sel_idle wlen bl_load4 blb_load4 vdd 0 honbit_wdrv
xpchgload4 word_sel_idle rel relw bl_load4 blb_load4 vdd 0 honbit_pchg
xcolload5 word_sel_idle wwlen rgnden wwl_load5 rgnd_load5 vdd 0 honbit_coldrv
xwdrvload5 vss_src word_sel_idle wlen bl_load5 blb_load5 vdd 0 honbit_wdrv
xpchgload5 word_sel_idle rel relw bl_load5 blb_load5 vdd 0 honbit_pchg
xcolload6 word_sel_idle wwlen rgnden wwl_load6 rgnd_load6 vdd 0 honbit_coldrv
xwdrvload6 vss_src word_sel_idle wlen bl_load6 blb_load6 vdd 0 honbit_wdrv
xpchgload6 word_sel_idle rel relw bl_load6 blb_load6 vdd 0 honbit_pchg
xcolload7 word_sel_idle wwlen rgnden wwl_load7 rgnd_load7 vdd 0 honbit_coldrv
xwdrvload7 vss_src word_sel_idle wlen bl_load7 blb_load7 vdd 0 honbit_wdrv
xpchgload7 word_sel_idle rel relw bl_load7 blb_load7 vdd 0 honbit_pchg
xcolload8 word_sel_idle wwlen rgnden wwl_load8 rgnd_load8 vdd 0 honbit_coldrv
xwdrvload8 vss_src word_sel_idle wlen bl_load8 blb_load8 vdd 0 honbit_wdrv
xpchgload8 word_sel_idle rel relw bl_load8 blb_load8 vdd 0 honbit_pchg
xcolload9 word_sel_idle wwlen rgnden wwl_load9 rgnd_load9 vdd 0 honbit_coldrv
xwdrvload9 vss_src word_sel_idle wlen bl_load9 blb_load9 vdd 0 honbit_wdrv
xpchgload9 word_sel_idle rel relw bl_load9 blb_load9 vdd 0 honbit_pchg
xcolload10 word_sel_idle wwlen rgnden wwl_load10 rgnd_load10 vdd 0 honbit_coldrv
xwdrvload10 vss_src word_sel_idle wlen bl_load10 blb_load10 vdd 0 honbit_wdrv
xpchgload10 word_sel_idle rel relw bl_load10 blb_load10 vdd 0 honbit_pchg
xcolload11 word_sel_idle wwlen rgnden wwl_load11 rgnd_load11 vdd 0 honbit_coldrv
xwdrvload11 vss_src word_sel_idle wlen bl_load11 blb_load11 vdd 0 honbit_wdrv
xpchgload11 word_sel_idle rel relw bl_load11 blb_load11 vdd 0 honbit_pchg
xcolload12 word_sel_idle wwlen rgnden wwl_load12 rgnd_load12 vdd 0 honbit_coldrv
xwdrvload12 vss_src word_sel_idle wlen bl_load12 blb_load12 vdd 0 honbit_wdrv
xpchgload12 word_sel_idle rel relw bl_load12 blb_load12 vdd 0 honbit_pchg
xcolload13 word_sel_idle wwlen rgnden wwl_load13 rgnd_load13 vdd 0 honbit_coldrv
xwdrvload13 vss_src word_sel_idle wlen bl_load13 blb_load13 vdd 0 honbit_wdrv
xpchgload13 word_sel_idle rel relw bl_load13 blb_load13 vdd 0 honbit_pchg
xcolload14 word_sel_idle wwlen rgnden wwl_load14 rgnd_load14 vdd 0 honbit_coldrv
xwdrvload14 vss_src word_sel_idle wlen bl_load14 blb_load14 vdd 0 honbit_wdrv
xpchgload14 word_sel_idle rel relw bl_load14 blb_load14 vdd 0 honbit_pchg
