# Primitive cells at the crossings

This file is written by `python benches/crossings.py --netlists build/extracted_crossings --out build/crossings --doc doc/crossings.md`, which `make crossings` runs, at commit a3ec42a. Do not edit it by hand. Run the command again instead.

The sign-off judges every primitive cell at three locked corners. The specification also spans -40 to 125 C and 1.08 to 1.32 V, so before the corners count as closed, the shortest bench of each cell family runs once at four crossings of those corners. Each run is nominal, without mismatch, on the extracted netlists. Every figure that a sign-off row judges is held against that row's limits, and a row of 3 sigma over 40 samples is judged here on its nominal value. Without mismatch, the copy and pair errors show only their systematic part. A miss is mended and kept as a row, or listed in the sign-off's pending list.

## Running the crossings

Run `make crossings` from the repository's root. It extracts the cells that the benches instantiate with `signoff extract` into build/extracted_crossings, runs every bench at every condition in build/crossings and rewrites this file. The script took 1.0 minutes on one core for the results below.

The script exits with 0 when every figure meets its row, with 1 when a figure misses, and with 2 when a run fails or a figure is missing or garbled. It writes this file in every case, so while a miss stands, `make crossings` stops with an error after the file is written. The script prints the same tables.

## Conditions

| Condition | Transistors | VDD | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | wcs | wcs |
| ff_hot | ff | 1.08 V | 125 C | bcs | bcs |
| ff_wcs | ff | 1.2 V | -40 C | wcs | wcs |
| ss_bcs | ss | 1.2 V | 125 C | bcs | bcs |

ss_cold and ff_hot are the slow and fast corners moved to the other end of the temperature range and to the lowest supply. ff_wcs and ss_bcs are the fast and slow corners with the resistor and capacitor corners swapped. The kit's resistor and capacitor corners scale only the kit's resistors and capacitors, and no primitive cell holds one today. The extracted wiring is plain R and C elements. ff_wcs and ss_bcs therefore differ from the locked fast and slow corners only in name, and they run so that the check is in place when a cell gains such a device.

## Benches

| Bench | Cells on their extracted netlists |
|---|---|
| mirror_mc | mirror_p1, mirror_p2, mirror_p3, mirror_p4, mirror_p5, mirror_p6, mirror_p7, mirror_p8, mirror_p9, mirror_p10, mirror_n1, mirror_n2, mirror_n3, mirror_n4, mirror_n5, mirror_n6, mirror_n7, mirror_n8, mirror_n9, mirror_n10 |
| pair_mc | pair_p, pair_n |
| switch_dc | switch_tg |
| comparator_tr | comparator |
| gates_tr | inv, nand2, and2, switch_tg |
| replica_dc | replica, comparator |

mirror_mc stands for the mirrors because it is an operating point, while mirror_tr takes a 300 us transient. The rows p_settling and n_settling belong to benches that do not run here, so they are not judged.

## Results

Each figure that a row judges is listed once a condition. Where a bench prints the figure several times, every value is judged and the worst one is shown.

| Condition | Bench | Figure | Value | Limit | Result |
|---|---|---|---|---|---|
| ss_cold | mirror_mc | p_copy1_na | -0.052471 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p_copy2_na | -0.052471 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p_copy3_na | -0.052471 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p_copy4_na | -0.052471 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p_copy5_na | -0.052471 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p_copy6_na | -0.052471 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p_copy7_na | -0.052471 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p_copy8_na | -0.052471 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p_copy9_na | -0.052471 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p_copy10_na | -0.052471 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n_copy1_na | 0.23679 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n_copy2_na | 0.23679 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n_copy3_na | 0.23679 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n_copy4_na | 0.23679 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n_copy5_na | 0.23679 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n_copy6_na | 0.23679 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n_copy7_na | 0.23679 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n_copy8_na | 0.23679 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n_copy9_na | 0.23679 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n_copy10_na | 0.23679 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p1_copy1_na | -0.0059432 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p2_copy1_na | -0.011111 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p2_copy2_na | -0.011111 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p3_copy1_na | -0.016276 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p3_copy2_na | -0.016276 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p3_copy3_na | -0.016276 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p4_copy1_na | -0.021419 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p4_copy2_na | -0.021419 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p4_copy3_na | -0.021419 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p4_copy4_na | -0.021419 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p5_copy1_na | -0.02665 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p5_copy2_na | -0.02665 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p5_copy3_na | -0.02665 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p5_copy4_na | -0.02665 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p5_copy5_na | -0.02665 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p6_copy1_na | -0.031813 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p6_copy2_na | -0.031813 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p6_copy3_na | -0.031813 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p6_copy4_na | -0.031813 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p6_copy5_na | -0.031813 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p6_copy6_na | -0.031813 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p7_copy1_na | -0.037007 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p7_copy2_na | -0.037007 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p7_copy3_na | -0.037007 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p7_copy4_na | -0.037007 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p7_copy5_na | -0.037007 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p7_copy6_na | -0.037007 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p7_copy7_na | -0.037007 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p8_copy1_na | -0.042164 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p8_copy2_na | -0.042164 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p8_copy3_na | -0.042164 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p8_copy4_na | -0.042164 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p8_copy5_na | -0.042164 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p8_copy6_na | -0.042164 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p8_copy7_na | -0.042164 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p8_copy8_na | -0.042164 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p9_copy1_na | -0.047331 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p9_copy2_na | -0.047331 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p9_copy3_na | -0.047331 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p9_copy4_na | -0.047331 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p9_copy5_na | -0.047331 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p9_copy6_na | -0.047331 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p9_copy7_na | -0.047331 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p9_copy8_na | -0.047331 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | p9_copy9_na | -0.047331 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n1_copy1_na | 0.29232 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n2_copy1_na | 0.28614 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n2_copy2_na | 0.28614 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n3_copy1_na | 0.27997 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n3_copy2_na | 0.27997 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n3_copy3_na | 0.27997 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n4_copy1_na | 0.2738 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n4_copy2_na | 0.2738 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n4_copy3_na | 0.2738 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n4_copy4_na | 0.2738 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n5_copy1_na | 0.26763 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n5_copy2_na | 0.26763 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n5_copy3_na | 0.26763 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n5_copy4_na | 0.26763 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n5_copy5_na | 0.26763 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n6_copy1_na | 0.26147 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n6_copy2_na | 0.26147 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n6_copy3_na | 0.26147 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n6_copy4_na | 0.26147 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n6_copy5_na | 0.26147 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n6_copy6_na | 0.26147 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n7_copy1_na | 0.25529 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n7_copy2_na | 0.25529 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n7_copy3_na | 0.25529 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n7_copy4_na | 0.25529 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n7_copy5_na | 0.25529 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n7_copy6_na | 0.25529 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n7_copy7_na | 0.25529 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n8_copy1_na | 0.24914 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n8_copy2_na | 0.24914 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n8_copy3_na | 0.24914 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n8_copy4_na | 0.24914 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n8_copy5_na | 0.24914 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n8_copy6_na | 0.24914 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n8_copy7_na | 0.24914 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n8_copy8_na | 0.24914 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n9_copy1_na | 0.24296 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n9_copy2_na | 0.24296 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n9_copy3_na | 0.24296 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n9_copy4_na | 0.24296 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n9_copy5_na | 0.24296 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n9_copy6_na | 0.24296 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n9_copy7_na | 0.24296 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n9_copy8_na | 0.24296 | at least -3 nA, at most 3 nA | met |
| ss_cold | mirror_mc | n9_copy9_na | 0.24296 | at least -3 nA, at most 3 nA | met |
| ss_cold | pair_mc | p_error_na | -3.3087e-15 | at least -3 nA, at most 3 nA | met |
| ss_cold | pair_mc | n_error_na | -3.3087e-15 | at least -3 nA, at most 3 nA | met |
| ss_cold | switch_dc | off_leakage_na | 1.2943e-05 | at most 1 nA | met |
| ss_cold | comparator_tr | decision_us | 0.52898 (worst of 4) | at most 5 us | met |
| ss_cold | comparator_tr | select_ok | 1 | at least 1 | met |
| ss_cold | gates_tr | logic_ok | 1 | at least 1 | met |
| ss_cold | replica_dc | tracking_mv | 0.0359 | at least -25 mV, at most 25 mV | met |
| ff_hot | mirror_mc | p_copy1_na | -0.15571 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p_copy2_na | -0.15571 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p_copy3_na | -0.15571 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p_copy4_na | -0.15571 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p_copy5_na | -0.15571 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p_copy6_na | -0.15571 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p_copy7_na | -0.15571 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p_copy8_na | -0.15571 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p_copy9_na | -0.15571 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p_copy10_na | -0.15571 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n_copy1_na | -0.16522 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n_copy2_na | -0.16522 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n_copy3_na | -0.16522 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n_copy4_na | -0.16522 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n_copy5_na | -0.16522 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n_copy6_na | -0.16522 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n_copy7_na | -0.16522 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n_copy8_na | -0.16522 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n_copy9_na | -0.16522 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n_copy10_na | -0.16522 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p1_copy1_na | 0.053781 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p2_copy1_na | 0.030359 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p2_copy2_na | 0.030359 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p3_copy1_na | 0.0069942 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p3_copy2_na | 0.0069942 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p3_copy3_na | 0.0069942 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p4_copy1_na | -0.016363 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p4_copy2_na | -0.016363 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p4_copy3_na | -0.016363 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p4_copy4_na | -0.016363 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p5_copy1_na | -0.039641 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p5_copy2_na | -0.039641 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p5_copy3_na | -0.039641 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p5_copy4_na | -0.039641 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p5_copy5_na | -0.039641 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p6_copy1_na | -0.062951 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p6_copy2_na | -0.062951 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p6_copy3_na | -0.062951 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p6_copy4_na | -0.062951 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p6_copy5_na | -0.062951 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p6_copy6_na | -0.062951 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p7_copy1_na | -0.0862 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p7_copy2_na | -0.0862 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p7_copy3_na | -0.0862 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p7_copy4_na | -0.0862 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p7_copy5_na | -0.0862 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p7_copy6_na | -0.0862 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p7_copy7_na | -0.0862 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p8_copy1_na | -0.10932 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p8_copy2_na | -0.10932 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p8_copy3_na | -0.10932 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p8_copy4_na | -0.10932 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p8_copy5_na | -0.10932 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p8_copy6_na | -0.10932 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p8_copy7_na | -0.10932 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p8_copy8_na | -0.10932 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p9_copy1_na | -0.13252 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p9_copy2_na | -0.13252 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p9_copy3_na | -0.13252 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p9_copy4_na | -0.13252 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p9_copy5_na | -0.13252 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p9_copy6_na | -0.13252 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p9_copy7_na | -0.13252 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p9_copy8_na | -0.13252 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | p9_copy9_na | -0.13252 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n1_copy1_na | 0.53192 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n2_copy1_na | 0.45228 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n2_copy2_na | 0.45228 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n3_copy1_na | 0.3732 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n3_copy2_na | 0.3732 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n3_copy3_na | 0.3732 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n4_copy1_na | 0.29468 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n4_copy2_na | 0.29468 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n4_copy3_na | 0.29468 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n4_copy4_na | 0.29468 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n5_copy1_na | 0.2167 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n5_copy2_na | 0.2167 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n5_copy3_na | 0.2167 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n5_copy4_na | 0.2167 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n5_copy5_na | 0.2167 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n6_copy1_na | 0.13926 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n6_copy2_na | 0.13926 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n6_copy3_na | 0.13926 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n6_copy4_na | 0.13926 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n6_copy5_na | 0.13926 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n6_copy6_na | 0.13926 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n7_copy1_na | 0.062352 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n7_copy2_na | 0.062352 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n7_copy3_na | 0.062352 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n7_copy4_na | 0.062352 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n7_copy5_na | 0.062352 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n7_copy6_na | 0.062352 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n7_copy7_na | 0.062352 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n8_copy1_na | -0.014027 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n8_copy2_na | -0.014027 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n8_copy3_na | -0.014027 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n8_copy4_na | -0.014027 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n8_copy5_na | -0.014027 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n8_copy6_na | -0.014027 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n8_copy7_na | -0.014027 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n8_copy8_na | -0.014027 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n9_copy1_na | -0.08988 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n9_copy2_na | -0.08988 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n9_copy3_na | -0.08988 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n9_copy4_na | -0.08988 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n9_copy5_na | -0.08988 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n9_copy6_na | -0.08988 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n9_copy7_na | -0.08988 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n9_copy8_na | -0.08988 | at least -3 nA, at most 3 nA | met |
| ff_hot | mirror_mc | n9_copy9_na | -0.08988 | at least -3 nA, at most 3 nA | met |
| ff_hot | pair_mc | p_error_na | -1e-05 | at least -3 nA, at most 3 nA | met |
| ff_hot | pair_mc | n_error_na | -0.00015 | at least -3 nA, at most 3 nA | met |
| ff_hot | switch_dc | off_leakage_na | 2.1348 | at most 1 nA | missed |
| ff_hot | comparator_tr | decision_us | 0.45161 (worst of 4) | at most 5 us | met |
| ff_hot | comparator_tr | select_ok | 1 | at least 1 | met |
| ff_hot | gates_tr | logic_ok | 1 | at least 1 | met |
| ff_hot | replica_dc | tracking_mv | 0.2048 | at least -25 mV, at most 25 mV | met |
| ff_wcs | mirror_mc | p_copy1_na | -0.084623 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p_copy2_na | -0.084623 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p_copy3_na | -0.084623 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p_copy4_na | -0.084623 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p_copy5_na | -0.084623 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p_copy6_na | -0.084623 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p_copy7_na | -0.084623 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p_copy8_na | -0.084623 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p_copy9_na | -0.084623 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p_copy10_na | -0.084623 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n_copy1_na | 0.018084 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n_copy2_na | 0.018084 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n_copy3_na | 0.018084 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n_copy4_na | 0.018084 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n_copy5_na | 0.018084 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n_copy6_na | 0.018084 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n_copy7_na | 0.018084 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n_copy8_na | 0.018084 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n_copy9_na | 0.018084 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n_copy10_na | 0.018084 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p1_copy1_na | 0.043895 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p2_copy1_na | 0.02961 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p2_copy2_na | 0.02961 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p3_copy1_na | 0.015331 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p3_copy2_na | 0.015331 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p3_copy3_na | 0.015331 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p4_copy1_na | 0.0010609 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p4_copy2_na | 0.0010609 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p4_copy3_na | 0.0010609 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p4_copy4_na | 0.0010609 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p5_copy1_na | -0.013204 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p5_copy2_na | -0.013204 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p5_copy3_na | -0.013204 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p5_copy4_na | -0.013204 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p5_copy5_na | -0.013204 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p6_copy1_na | -0.027481 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p6_copy2_na | -0.027481 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p6_copy3_na | -0.027481 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p6_copy4_na | -0.027481 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p6_copy5_na | -0.027481 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p6_copy6_na | -0.027481 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p7_copy1_na | -0.041787 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p7_copy2_na | -0.041787 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p7_copy3_na | -0.041787 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p7_copy4_na | -0.041787 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p7_copy5_na | -0.041787 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p7_copy6_na | -0.041787 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p7_copy7_na | -0.041787 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p8_copy1_na | -0.056046 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p8_copy2_na | -0.056046 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p8_copy3_na | -0.056046 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p8_copy4_na | -0.056046 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p8_copy5_na | -0.056046 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p8_copy6_na | -0.056046 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p8_copy7_na | -0.056046 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p8_copy8_na | -0.056046 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p9_copy1_na | -0.070319 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p9_copy2_na | -0.070319 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p9_copy3_na | -0.070319 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p9_copy4_na | -0.070319 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p9_copy5_na | -0.070319 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p9_copy6_na | -0.070319 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p9_copy7_na | -0.070319 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p9_copy8_na | -0.070319 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | p9_copy9_na | -0.070319 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n1_copy1_na | 0.34413 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n2_copy1_na | 0.30753 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n2_copy2_na | 0.30753 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n3_copy1_na | 0.27103 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n3_copy2_na | 0.27103 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n3_copy3_na | 0.27103 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n4_copy1_na | 0.23462 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n4_copy2_na | 0.23462 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n4_copy3_na | 0.23462 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n4_copy4_na | 0.23462 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n5_copy1_na | 0.1983 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n5_copy2_na | 0.1983 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n5_copy3_na | 0.1983 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n5_copy4_na | 0.1983 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n5_copy5_na | 0.1983 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n6_copy1_na | 0.16208 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n6_copy2_na | 0.16208 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n6_copy3_na | 0.16208 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n6_copy4_na | 0.16208 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n6_copy5_na | 0.16208 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n6_copy6_na | 0.16208 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n7_copy1_na | 0.12594 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n7_copy2_na | 0.12594 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n7_copy3_na | 0.12594 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n7_copy4_na | 0.12594 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n7_copy5_na | 0.12594 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n7_copy6_na | 0.12594 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n7_copy7_na | 0.12594 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n8_copy1_na | 0.089897 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n8_copy2_na | 0.089897 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n8_copy3_na | 0.089897 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n8_copy4_na | 0.089897 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n8_copy5_na | 0.089897 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n8_copy6_na | 0.089897 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n8_copy7_na | 0.089897 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n8_copy8_na | 0.089897 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n9_copy1_na | 0.053948 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n9_copy2_na | 0.053948 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n9_copy3_na | 0.053948 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n9_copy4_na | 0.053948 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n9_copy5_na | 0.053948 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n9_copy6_na | 0.053948 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n9_copy7_na | 0.053948 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n9_copy8_na | 0.053948 | at least -3 nA, at most 3 nA | met |
| ff_wcs | mirror_mc | n9_copy9_na | 0.053948 | at least -3 nA, at most 3 nA | met |
| ff_wcs | pair_mc | p_error_na | -3.3087e-15 | at least -3 nA, at most 3 nA | met |
| ff_wcs | pair_mc | n_error_na | -3.3087e-15 | at least -3 nA, at most 3 nA | met |
| ff_wcs | switch_dc | off_leakage_na | 0.0011913 | at most 1 nA | met |
| ff_wcs | comparator_tr | decision_us | 0.49492 (worst of 4) | at most 5 us | met |
| ff_wcs | comparator_tr | select_ok | 1 | at least 1 | met |
| ff_wcs | gates_tr | logic_ok | 1 | at least 1 | met |
| ff_wcs | replica_dc | tracking_mv | 0.211 | at least -25 mV, at most 25 mV | met |
| ss_bcs | mirror_mc | p_copy1_na | 0.032414 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p_copy2_na | 0.032414 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p_copy3_na | 0.032414 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p_copy4_na | 0.032414 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p_copy5_na | 0.032414 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p_copy6_na | 0.032414 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p_copy7_na | 0.032414 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p_copy8_na | 0.032414 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p_copy9_na | 0.032414 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p_copy10_na | 0.032414 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n_copy1_na | 0.30466 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n_copy2_na | 0.30466 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n_copy3_na | 0.30466 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n_copy4_na | 0.30466 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n_copy5_na | 0.30466 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n_copy6_na | 0.30466 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n_copy7_na | 0.30466 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n_copy8_na | 0.30466 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n_copy9_na | 0.30466 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n_copy10_na | 0.30466 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p1_copy1_na | 0.074844 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p2_copy1_na | 0.070166 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p2_copy2_na | 0.070166 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p3_copy1_na | 0.06549 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p3_copy2_na | 0.06549 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p3_copy3_na | 0.06549 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p4_copy1_na | 0.060815 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p4_copy2_na | 0.060815 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p4_copy3_na | 0.060815 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p4_copy4_na | 0.060815 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p5_copy1_na | 0.056098 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p5_copy2_na | 0.056098 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p5_copy3_na | 0.056098 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p5_copy4_na | 0.056098 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p5_copy5_na | 0.056098 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p6_copy1_na | 0.051395 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p6_copy2_na | 0.051395 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p6_copy3_na | 0.051395 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p6_copy4_na | 0.051395 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p6_copy5_na | 0.051395 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p6_copy6_na | 0.051395 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p7_copy1_na | 0.046798 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p7_copy2_na | 0.046798 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p7_copy3_na | 0.046798 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p7_copy4_na | 0.046798 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p7_copy5_na | 0.046798 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p7_copy6_na | 0.046798 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p7_copy7_na | 0.046798 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p8_copy1_na | 0.042079 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p8_copy2_na | 0.042079 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p8_copy3_na | 0.042079 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p8_copy4_na | 0.042079 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p8_copy5_na | 0.042079 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p8_copy6_na | 0.042079 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p8_copy7_na | 0.042079 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p8_copy8_na | 0.042079 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p9_copy1_na | 0.037129 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p9_copy2_na | 0.037129 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p9_copy3_na | 0.037129 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p9_copy4_na | 0.037129 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p9_copy5_na | 0.037129 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p9_copy6_na | 0.037129 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p9_copy7_na | 0.037129 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p9_copy8_na | 0.037129 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | p9_copy9_na | 0.037129 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n1_copy1_na | 0.38847 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n2_copy1_na | 0.37913 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n2_copy2_na | 0.37913 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n3_copy1_na | 0.3698 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n3_copy2_na | 0.3698 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n3_copy3_na | 0.3698 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n4_copy1_na | 0.36048 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n4_copy2_na | 0.36048 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n4_copy3_na | 0.36048 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n4_copy4_na | 0.36048 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n5_copy1_na | 0.35116 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n5_copy2_na | 0.35116 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n5_copy3_na | 0.35116 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n5_copy4_na | 0.35116 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n5_copy5_na | 0.35116 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n6_copy1_na | 0.34186 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n6_copy2_na | 0.34186 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n6_copy3_na | 0.34186 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n6_copy4_na | 0.34186 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n6_copy5_na | 0.34186 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n6_copy6_na | 0.34186 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n7_copy1_na | 0.33255 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n7_copy2_na | 0.33255 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n7_copy3_na | 0.33255 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n7_copy4_na | 0.33255 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n7_copy5_na | 0.33255 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n7_copy6_na | 0.33255 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n7_copy7_na | 0.33255 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n8_copy1_na | 0.32325 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n8_copy2_na | 0.32325 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n8_copy3_na | 0.32325 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n8_copy4_na | 0.32325 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n8_copy5_na | 0.32325 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n8_copy6_na | 0.32325 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n8_copy7_na | 0.32325 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n8_copy8_na | 0.32325 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n9_copy1_na | 0.31397 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n9_copy2_na | 0.31397 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n9_copy3_na | 0.31397 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n9_copy4_na | 0.31397 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n9_copy5_na | 0.31397 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n9_copy6_na | 0.31397 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n9_copy7_na | 0.31397 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n9_copy8_na | 0.31397 | at least -3 nA, at most 3 nA | met |
| ss_bcs | mirror_mc | n9_copy9_na | 0.31397 | at least -3 nA, at most 3 nA | met |
| ss_bcs | pair_mc | p_error_na | -1e-05 | at least -3 nA, at most 3 nA | met |
| ss_bcs | pair_mc | n_error_na | -0.00014 | at least -3 nA, at most 3 nA | met |
| ss_bcs | switch_dc | off_leakage_na | 0.040362 | at most 1 nA | met |
| ss_bcs | comparator_tr | decision_us | 0.51122 (worst of 4) | at most 5 us | met |
| ss_bcs | comparator_tr | select_ok | 1 | at least 1 | met |
| ss_bcs | gates_tr | logic_ok | 1 | at least 1 | met |
| ss_bcs | replica_dc | tracking_mv | 0.2332 | at least -25 mV, at most 25 mV | met |

## Misses

Each miss below is mended and kept as a row, or listed in the sign-off's pending list.

- ff_hot, switch_dc.off_leakage_na reads 2.1348 nA against at most 1 nA (row leakage).

## Figures without a row

The benches print these figures as well. They are recorded here and not judged.

| Condition | Bench | Figure | Values |
|---|---|---|---|
| ss_cold | switch_dc | off_leakage_ab_na | 1.2943e-05 |
| ss_cold | switch_dc | off_leakage_ba_na | 1.2943e-05 |
| ss_cold | switch_dc | ron_b0p2_kohm | 7.711 |
| ss_cold | switch_dc | ron_b0p6_kohm | 666.85 |
| ss_cold | switch_dc | ron_b1p0_kohm | 144.02 |
| ss_cold | switch_dc | ron_a0p2_kohm | 7.711 |
| ss_cold | switch_dc | ron_a0p6_kohm | 666.85 |
| ss_cold | switch_dc | ron_a1p0_kohm | 144.02 |
| ss_cold | comparator_tr | decision_1na_up_us | 1.6128 |
| ss_cold | comparator_tr | decision_1na_down_us | 1.1714 |
| ss_cold | comparator_tr | decision_3na_up_us | 0.9157 |
| ss_cold | comparator_tr | decision_3na_down_us | 0.68907 |
| ss_cold | comparator_tr | node_span_v | 0.15168 |
| ss_cold | comparator_tr | static_trip_na | 24.515 |
| ss_cold | comparator_tr | static_peak_na | 24.562 |
| ss_cold | gates_tr | inv_ok | 1 |
| ss_cold | gates_tr | nand_ok | 1 |
| ss_cold | gates_tr | and_ok | 1 |
| ss_cold | gates_tr | inv_delay_ns | 0.15614 |
| ss_cold | gates_tr | nand2_delay_ns | 0.22837 |
| ss_cold | gates_tr | and2_delay_ns | 0.46122 |
| ss_cold | gates_tr | inv_static_na | 0.00078517 |
| ss_cold | gates_tr | nand2_static_na | 0.12774 |
| ss_cold | gates_tr | and2_static_na | 0.12735 |
| ss_cold | replica_dc | replica_na | 24.503 |
| ff_hot | switch_dc | off_leakage_ab_na | 2.1348 |
| ff_hot | switch_dc | off_leakage_ba_na | 2.1348 |
| ff_hot | switch_dc | ron_b0p2_kohm | 5.4599 |
| ff_hot | switch_dc | ron_b0p6_kohm | 39.307 |
| ff_hot | switch_dc | ron_b1p0_kohm | 204.31 |
| ff_hot | switch_dc | ron_a0p2_kohm | 5.4599 |
| ff_hot | switch_dc | ron_a0p6_kohm | 39.307 |
| ff_hot | switch_dc | ron_a1p0_kohm | 204.31 |
| ff_hot | comparator_tr | decision_1na_up_us | 0.70296 |
| ff_hot | comparator_tr | decision_1na_down_us | 0.67679 |
| ff_hot | comparator_tr | decision_3na_up_us | 0.50965 |
| ff_hot | comparator_tr | decision_3na_down_us | 0.51579 |
| ff_hot | comparator_tr | node_span_v | 0.091797 |
| ff_hot | comparator_tr | static_trip_na | 32.316 |
| ff_hot | comparator_tr | static_peak_na | 32.534 |
| ff_hot | gates_tr | inv_ok | 1 |
| ff_hot | gates_tr | nand_ok | 1 |
| ff_hot | gates_tr | and_ok | 1 |
| ff_hot | gates_tr | inv_delay_ns | 0.09303 |
| ff_hot | gates_tr | nand2_delay_ns | 0.15717 |
| ff_hot | gates_tr | and2_delay_ns | 0.28745 |
| ff_hot | gates_tr | inv_static_na | 4.6378 |
| ff_hot | gates_tr | nand2_static_na | 9.2752 |
| ff_hot | gates_tr | and2_static_na | 11.314 |
| ff_hot | replica_dc | replica_na | 32.301 |
| ff_wcs | switch_dc | off_leakage_ab_na | 0.0011913 |
| ff_wcs | switch_dc | off_leakage_ba_na | 0.0011913 |
| ff_wcs | switch_dc | ron_b0p2_kohm | 3.4541 |
| ff_wcs | switch_dc | ron_b0p6_kohm | 22.566 |
| ff_wcs | switch_dc | ron_b1p0_kohm | 126.89 |
| ff_wcs | switch_dc | ron_a0p2_kohm | 3.4541 |
| ff_wcs | switch_dc | ron_a0p6_kohm | 22.566 |
| ff_wcs | switch_dc | ron_a1p0_kohm | 126.89 |
| ff_wcs | comparator_tr | decision_1na_up_us | 1.3438 |
| ff_wcs | comparator_tr | decision_1na_down_us | 0.97566 |
| ff_wcs | comparator_tr | decision_3na_up_us | 0.81003 |
| ff_wcs | comparator_tr | decision_3na_down_us | 0.63914 |
| ff_wcs | comparator_tr | node_span_v | 0.13658 |
| ff_wcs | comparator_tr | static_trip_na | 28.626 |
| ff_wcs | comparator_tr | static_peak_na | 28.785 |
| ff_wcs | gates_tr | inv_ok | 1 |
| ff_wcs | gates_tr | nand_ok | 1 |
| ff_wcs | gates_tr | and_ok | 1 |
| ff_wcs | gates_tr | inv_delay_ns | 0.075163 |
| ff_wcs | gates_tr | nand2_delay_ns | 0.1134 |
| ff_wcs | gates_tr | and2_delay_ns | 0.2145 |
| ff_wcs | gates_tr | inv_static_na | 0.012801 |
| ff_wcs | gates_tr | nand2_static_na | 0.14793 |
| ff_wcs | gates_tr | and2_static_na | 0.15265 |
| ff_wcs | replica_dc | replica_na | 28.61 |
| ss_bcs | switch_dc | off_leakage_ab_na | 0.040362 |
| ss_bcs | switch_dc | off_leakage_ba_na | 0.040362 |
| ss_bcs | switch_dc | ron_b0p2_kohm | 5.8218 |
| ss_bcs | switch_dc | ron_b0p6_kohm | 67.83 |
| ss_bcs | switch_dc | ron_b1p0_kohm | 262.55 |
| ss_bcs | switch_dc | ron_a0p2_kohm | 5.8218 |
| ss_bcs | switch_dc | ron_a0p6_kohm | 67.83 |
| ss_bcs | switch_dc | ron_a1p0_kohm | 262.55 |
| ss_bcs | comparator_tr | decision_1na_up_us | 1.1447 |
| ss_bcs | comparator_tr | decision_1na_down_us | 0.92574 |
| ss_bcs | comparator_tr | decision_3na_up_us | 0.75262 |
| ss_bcs | comparator_tr | decision_3na_down_us | 0.64359 |
| ss_bcs | comparator_tr | node_span_v | 0.13623 |
| ss_bcs | comparator_tr | static_trip_na | 28.275 |
| ss_bcs | comparator_tr | static_peak_na | 28.317 |
| ss_bcs | gates_tr | inv_ok | 1 |
| ss_bcs | gates_tr | nand_ok | 1 |
| ss_bcs | gates_tr | and_ok | 1 |
| ss_bcs | gates_tr | inv_delay_ns | 0.12791 |
| ss_bcs | gates_tr | nand2_delay_ns | 0.19972 |
| ss_bcs | gates_tr | and2_delay_ns | 0.37054 |
| ss_bcs | gates_tr | inv_static_na | 0.1075 |
| ss_bcs | gates_tr | nand2_static_na | 0.21934 |
| ss_bcs | gates_tr | and2_static_na | 0.32501 |
| ss_bcs | replica_dc | replica_na | 28.255 |

## Runs

Each result comes from the run below, whose folder holds its deck (deck.sp) and its log (run.log).

| Condition | Bench | Log | Seconds |
|---|---|---|---|
| ss_cold | mirror_mc | build/crossings/ss_cold/mirror_mc/run.log | 4.4 |
| ss_cold | pair_mc | build/crossings/ss_cold/pair_mc/run.log | 0.5 |
| ss_cold | switch_dc | build/crossings/ss_cold/switch_dc/run.log | 0.3 |
| ss_cold | comparator_tr | build/crossings/ss_cold/comparator_tr/run.log | 10.2 |
| ss_cold | gates_tr | build/crossings/ss_cold/gates_tr/run.log | 4.4 |
| ss_cold | replica_dc | build/crossings/ss_cold/replica_dc/run.log | 0.7 |
| ff_hot | mirror_mc | build/crossings/ff_hot/mirror_mc/run.log | 3.4 |
| ff_hot | pair_mc | build/crossings/ff_hot/pair_mc/run.log | 0.5 |
| ff_hot | switch_dc | build/crossings/ff_hot/switch_dc/run.log | 0.2 |
| ff_hot | comparator_tr | build/crossings/ff_hot/comparator_tr/run.log | 5.6 |
| ff_hot | gates_tr | build/crossings/ff_hot/gates_tr/run.log | 3.2 |
| ff_hot | replica_dc | build/crossings/ff_hot/replica_dc/run.log | 0.6 |
| ff_wcs | mirror_mc | build/crossings/ff_wcs/mirror_mc/run.log | 3.3 |
| ff_wcs | pair_mc | build/crossings/ff_wcs/pair_mc/run.log | 0.5 |
| ff_wcs | switch_dc | build/crossings/ff_wcs/switch_dc/run.log | 0.2 |
| ff_wcs | comparator_tr | build/crossings/ff_wcs/comparator_tr/run.log | 6.1 |
| ff_wcs | gates_tr | build/crossings/ff_wcs/gates_tr/run.log | 3.3 |
| ff_wcs | replica_dc | build/crossings/ff_wcs/replica_dc/run.log | 0.7 |
| ss_bcs | mirror_mc | build/crossings/ss_bcs/mirror_mc/run.log | 3.3 |
| ss_bcs | pair_mc | build/crossings/ss_bcs/pair_mc/run.log | 0.4 |
| ss_bcs | switch_dc | build/crossings/ss_bcs/switch_dc/run.log | 0.3 |
| ss_bcs | comparator_tr | build/crossings/ss_bcs/comparator_tr/run.log | 6.4 |
| ss_bcs | gates_tr | build/crossings/ss_bcs/gates_tr/run.log | 3.5 |
| ss_bcs | replica_dc | build/crossings/ss_bcs/replica_dc/run.log | 0.7 |
