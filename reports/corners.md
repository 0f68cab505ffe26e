# Corner study

The corner study characterises the six cells at corners that the kit ships no Liberty for, and at two that it does, as a user would at a new corner. Its corners are named in `scripts/corner_sets.toml` before any of them is run, in two sets.

## 1 Choosing set

The defaults of the method are chosen on these corners. They hold every corner that has shaped the method so far and span the kit's process sections (tt, ss, ff, sf, fs), -40 to 125 C and 1.40 to 1.95 V.

| corner | process | vdd (V) | temp (C) | why it is in the set |
|---|---|---|---|---|
| tt_025C_1v50 | tt | 1.50 | 25 | a corner of CI |
| ss_125C_1v60 | ss | 1.60 | 125 | a corner of CI |
| ss_n40C_1v50 | ss | 1.50 | -40 | measured outside CI before the study |
| ff_125C_1v95 | ff | 1.95 | 125 | measured outside CI before the study |
| sf_100C_1v65 | sf | 1.65 | 100 | measured outside CI before the study |
| fs_n40C_1v70 | fs | 1.70 | -40 | the fs section |
| ss_100C_1v40 | ss | 1.40 | 100 | shipped by the kit, characterised as if new |
| ff_n40C_1v65 | ff | 1.65 | -40 | shipped by the kit, characterised as if new |

## 2 Judging set

These corners are disjoint from every corner above and from every corner run before the study. They are run once, after the defaults are chosen, and their figures are reported as they fall.

| corner | process | vdd (V) | temp (C) |
|---|---|---|---|
| tt_n40C_1v60 | tt | 1.60 | -40 |
| ff_025C_1v50 | ff | 1.50 | 25 |
| sf_n40C_1v95 | sf | 1.95 | -40 |
| fs_125C_1v50 | fs | 1.50 | 125 |

No corner of either set has been run at this commit.
