# Crossing runs

Written by `make crossings` (leeward/crossings.py) on 2026-12-25 13:31 UTC. Every run is `python3 -m leeward.bench BENCH --corner CROSSING --extracted`: the bank is the extracted netlist, the other leaves are schematics. Accuracy runs at 27 C, where its row is bound. Rows bound at tt only, stretch rows and mismatch rows are not judged here.

| Crossing | Process | Passives | Temp (C) | VDD (V) |
|---|---|---|---|---|
| ss_cold_high_vdd | ss | high | -40 | 1.98 |
| ff_hot_low_vdd | ff | low | 85 | 1.62 |
| ss_cold_low_rc | ss | low | -40 | 1.62 |
| ff_hot_high_rc | ff | high | 85 | 1.98 |
| sf_cold | sf | nom | -40 | 1.8 |
| sf_hot | sf | nom | 85 | 1.8 |
| fs_cold | fs | nom | -40 | 1.8 |
| fs_hot | fs | nom | 85 | 1.8 |
| ss_hot_high_rc | ss | high | 85 | 1.62 |

| Crossing | Bench | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|---|
| ss_cold_high_vdd | accuracy | accuracy | error_pct | 0.7553 | at most 3 | met |
| ss_cold_high_vdd | psrr | psrr | ripple_pct | 0.4252 | at most 1 | met |
| ss_cold_high_vdd | ripple_ac | ripple_band | worst_pct | 0.6779 | at most 1 | met |
| ss_cold_high_vdd | compliance | compliance | deviation_pct | 0.1101 | at most 1 | met |
| ss_cold_high_vdd | compliance | saturation_margin | min_margin_mv | 116.8 | at least 50 | met |
| ss_cold_high_vdd | stability | stability | phase_margin_deg | 76.56 | at least 55 | met |
| ss_cold_high_vdd | startup | startup | settle_us | 1.037 | at most 20 | met |
| ss_cold_high_vdd | startup | startup_live_low | final_min_ua | 10.15 | at least 9 | met |
| ss_cold_high_vdd | startup | startup_live_high | final_max_ua | 10.15 | at most 11 | met |
| ss_cold_high_vdd | startup | startup_end | end_error_pct | 9.854e-07 | at most 1 | met |
| ss_cold_high_vdd | startup | startup_selfbias_off | start_selfbias_na | 5.146e-08 | at most 25 | met |
| ss_cold_high_vdd | startup | startup_bank_off | start_bank_na | 3.361e-07 | at most 25 | met |
| ss_cold_high_vdd | wakeup | wakeup | settle_us | 7.117 | at most 20 | met |
| ss_cold_high_vdd | wakeup | wakeup_live_low | final_min_ua | 10.15 | at least 9 | met |
| ss_cold_high_vdd | wakeup | wakeup_live_high | final_max_ua | 10.15 | at most 11 | met |
| ss_cold_high_vdd | wakeup | wakeup_end | end_error_pct | 7.883e-06 | at most 1 | met |
| ss_cold_high_vdd | wakeup | wakeup_selfbias_off | start_selfbias_na | 5.146e-08 | at most 25 | met |
| ss_cold_high_vdd | wakeup | wakeup_bank_off | start_bank_na | 3.361e-07 | at most 25 | met |
| ss_cold_high_vdd | wakeup | pd_outputs_off | off_output_na | 0.01326 | at most 10 | met |
| ss_cold_high_vdd | wakeup | pd_supply_off | off_vdd_na | 0.1622 | at most 500 | met |
| ss_cold_high_vdd | isolation | isolation_peak | peak_pct | 2.261 | at most 1 | MISSED |
| ss_cold_high_vdd | isolation | isolation_1us | at_1us_pct | 0.04748 | at most 0.1 | met |
| ss_cold_high_vdd | power | none bound here | code = 25, quiescent_ua = 56.35 | | | |
| ff_hot_low_vdd | accuracy | accuracy | error_pct | 0.1895 | at most 3 | met |
| ff_hot_low_vdd | psrr | psrr | ripple_pct | 0.3388 | at most 1 | met |
| ff_hot_low_vdd | ripple_ac | ripple_band | worst_pct | 0.4842 | at most 1 | met |
| ff_hot_low_vdd | compliance | compliance | deviation_pct | 0.07333 | at most 1 | met |
| ff_hot_low_vdd | compliance | saturation_margin | min_margin_mv | 103.9 | at least 50 | met |
| ff_hot_low_vdd | stability | stability | phase_margin_deg | 69.42 | at least 55 | met |
| ff_hot_low_vdd | startup | startup | settle_us | 1.735 | at most 20 | met |
| ff_hot_low_vdd | startup | startup_live_low | final_min_ua | 9.765 | at least 9 | met |
| ff_hot_low_vdd | startup | startup_live_high | final_max_ua | 9.767 | at most 11 | met |
| ff_hot_low_vdd | startup | startup_end | end_error_pct | 1.024e-07 | at most 1 | met |
| ff_hot_low_vdd | startup | startup_selfbias_off | start_selfbias_na | 0.0009332 | at most 25 | met |
| ff_hot_low_vdd | startup | startup_bank_off | start_bank_na | 0.004917 | at most 25 | met |
| ff_hot_low_vdd | wakeup | wakeup | settle_us | 3.548 | at most 20 | met |
| ff_hot_low_vdd | wakeup | wakeup_live_low | final_min_ua | 9.765 | at least 9 | met |
| ff_hot_low_vdd | wakeup | wakeup_live_high | final_max_ua | 9.767 | at most 11 | met |
| ff_hot_low_vdd | wakeup | wakeup_end | end_error_pct | 0 | at most 1 | met |
| ff_hot_low_vdd | wakeup | wakeup_selfbias_off | start_selfbias_na | 0.0009332 | at most 25 | met |
| ff_hot_low_vdd | wakeup | wakeup_bank_off | start_bank_na | 0.004917 | at most 25 | met |
| ff_hot_low_vdd | wakeup | pd_outputs_off | off_output_na | 0.04199 | at most 10 | met |
| ff_hot_low_vdd | wakeup | pd_supply_off | off_vdd_na | 36.79 | at most 500 | met |
| ff_hot_low_vdd | isolation | isolation_peak | peak_pct | 1.954 | at most 1 | MISSED |
| ff_hot_low_vdd | isolation | isolation_1us | at_1us_pct | 0.0403 | at most 0.1 | met |
| ff_hot_low_vdd | power | none bound here | code = 8, quiescent_ua = 82.54 | | | |
| ss_cold_low_rc | accuracy | accuracy | error_pct | 0.2151 | at most 3 | met |
| ss_cold_low_rc | psrr | psrr | ripple_pct | 0.3344 | at most 1 | met |
| ss_cold_low_rc | ripple_ac | ripple_band | worst_pct | 0.559 | at most 1 | met |
| ss_cold_low_rc | compliance | compliance | deviation_pct | 0.08696 | at most 1 | met |
| ss_cold_low_rc | compliance | saturation_margin | min_margin_mv | 117.2 | at least 50 | met |
| ss_cold_low_rc | stability | stability | phase_margin_deg | 61.87 | at least 55 | met |
| ss_cold_low_rc | startup | startup | settle_us | 2.144 | at most 20 | met |
| ss_cold_low_rc | startup | startup_live_low | final_min_ua | 10.23 | at least 9 | met |
| ss_cold_low_rc | startup | startup_live_high | final_max_ua | 10.24 | at most 11 | met |
| ss_cold_low_rc | startup | startup_end | end_error_pct | 0 | at most 1 | met |
| ss_cold_low_rc | startup | startup_selfbias_off | start_selfbias_na | 3.985e-08 | at most 25 | met |
| ss_cold_low_rc | startup | startup_bank_off | start_bank_na | 2.988e-07 | at most 25 | met |
| ss_cold_low_rc | wakeup | wakeup | settle_us | 4.824 | at most 20 | met |
| ss_cold_low_rc | wakeup | wakeup_live_low | final_min_ua | 10.23 | at least 9 | met |
| ss_cold_low_rc | wakeup | wakeup_live_high | final_max_ua | 10.24 | at most 11 | met |
| ss_cold_low_rc | wakeup | wakeup_end | end_error_pct | 0 | at most 1 | met |
| ss_cold_low_rc | wakeup | wakeup_selfbias_off | start_selfbias_na | 3.985e-08 | at most 25 | met |
| ss_cold_low_rc | wakeup | wakeup_bank_off | start_bank_na | 2.988e-07 | at most 25 | met |
| ss_cold_low_rc | wakeup | pd_outputs_off | off_output_na | 0.01043 | at most 10 | met |
| ss_cold_low_rc | wakeup | pd_supply_off | off_vdd_na | 0.121 | at most 500 | met |
| ss_cold_low_rc | isolation | isolation_peak | peak_pct | 2.242 | at most 1 | MISSED |
| ss_cold_low_rc | isolation | isolation_1us | at_1us_pct | 0.04666 | at most 0.1 | met |
| ss_cold_low_rc | power | none bound here | code = 7, quiescent_ua = 70.49 | | | |
| ff_hot_high_rc | accuracy | accuracy | error_pct | 0.5427 | at most 3 | met |
| ff_hot_high_rc | psrr | psrr | ripple_pct | 0.4399 | at most 1 | met |
| ff_hot_high_rc | ripple_ac | ripple_band | worst_pct | 0.5972 | at most 1 | met |
| ff_hot_high_rc | compliance | compliance | deviation_pct | 0.1129 | at most 1 | met |
| ff_hot_high_rc | compliance | saturation_margin | min_margin_mv | 103.6 | at least 50 | met |
| ff_hot_high_rc | stability | stability | phase_margin_deg | 80.93 | at least 55 | met |
| ff_hot_high_rc | startup | startup | settle_us | 1.72 | at most 20 | met |
| ff_hot_high_rc | startup | startup_live_low | final_min_ua | 9.696 | at least 9 | met |
| ff_hot_high_rc | startup | startup_live_high | final_max_ua | 9.699 | at most 11 | met |
| ff_hot_high_rc | startup | startup_end | end_error_pct | 1.031e-06 | at most 1 | met |
| ff_hot_high_rc | startup | startup_selfbias_off | start_selfbias_na | 0.001416 | at most 25 | met |
| ff_hot_high_rc | startup | startup_bank_off | start_bank_na | 0.005249 | at most 25 | met |
| ff_hot_high_rc | wakeup | wakeup | settle_us | 6.119 | at most 20 | met |
| ff_hot_high_rc | wakeup | wakeup_live_low | final_min_ua | 9.696 | at least 9 | met |
| ff_hot_high_rc | wakeup | wakeup_live_high | final_max_ua | 9.699 | at most 11 | met |
| ff_hot_high_rc | wakeup | wakeup_end | end_error_pct | 3.918e-06 | at most 1 | met |
| ff_hot_high_rc | wakeup | wakeup_selfbias_off | start_selfbias_na | 0.001416 | at most 25 | met |
| ff_hot_high_rc | wakeup | wakeup_bank_off | start_bank_na | 0.005249 | at most 25 | met |
| ff_hot_high_rc | wakeup | pd_outputs_off | off_output_na | 0.04407 | at most 10 | met |
| ff_hot_high_rc | wakeup | pd_supply_off | off_vdd_na | 63.71 | at most 500 | met |
| ff_hot_high_rc | isolation | isolation_peak | peak_pct | 1.948 | at most 1 | MISSED |
| ff_hot_high_rc | isolation | isolation_1us | at_1us_pct | 0.03853 | at most 0.1 | met |
| ff_hot_high_rc | power | none bound here | code = 26, quiescent_ua = 62.8 | | | |
| sf_cold | accuracy | accuracy | error_pct | 0.1936 | at most 3 | met |
| sf_cold | psrr | psrr | ripple_pct | 0.3979 | at most 1 | met |
| sf_cold | ripple_ac | ripple_band | worst_pct | 0.6682 | at most 1 | met |
| sf_cold | compliance | compliance | deviation_pct | 0.1122 | at most 1 | met |
| sf_cold | compliance | saturation_margin | min_margin_mv | 92.2 | at least 50 | met |
| sf_cold | stability | stability | phase_margin_deg | 68.6 | at least 55 | met |
| sf_cold | startup | startup | settle_us | 1.59 | at most 20 | met |
| sf_cold | startup | startup_live_low | final_min_ua | 10.2 | at least 9 | met |
| sf_cold | startup | startup_live_high | final_max_ua | 10.2 | at most 11 | met |
| sf_cold | startup | startup_end | end_error_pct | 9.799e-07 | at most 1 | met |
| sf_cold | startup | startup_selfbias_off | start_selfbias_na | 4.907e-07 | at most 25 | met |
| sf_cold | startup | startup_bank_off | start_bank_na | 2.531e-06 | at most 25 | met |
| sf_cold | wakeup | wakeup | settle_us | 6.32 | at most 20 | met |
| sf_cold | wakeup | wakeup_live_low | final_min_ua | 10.2 | at least 9 | met |
| sf_cold | wakeup | wakeup_live_high | final_max_ua | 10.2 | at most 11 | met |
| sf_cold | wakeup | wakeup_end | end_error_pct | 9.802e-07 | at most 1 | met |
| sf_cold | wakeup | wakeup_selfbias_off | start_selfbias_na | 4.907e-07 | at most 25 | met |
| sf_cold | wakeup | wakeup_bank_off | start_bank_na | 2.531e-06 | at most 25 | met |
| sf_cold | wakeup | pd_outputs_off | off_output_na | 0.01222 | at most 10 | met |
| sf_cold | wakeup | pd_supply_off | off_vdd_na | 0.1385 | at most 500 | met |
| sf_cold | isolation | isolation_peak | peak_pct | 2.218 | at most 1 | MISSED |
| sf_cold | isolation | isolation_1us | at_1us_pct | 0.05505 | at most 0.1 | met |
| sf_cold | power | none bound here | code = 18, quiescent_ua = 57.96 | | | |
| sf_hot | accuracy | accuracy | error_pct | 0.1936 | at most 3 | met |
| sf_hot | psrr | psrr | ripple_pct | 0.3756 | at most 1 | met |
| sf_hot | ripple_ac | ripple_band | worst_pct | 0.5628 | at most 1 | met |
| sf_hot | compliance | compliance | deviation_pct | 0.0719 | at most 1 | met |
| sf_hot | compliance | saturation_margin | min_margin_mv | 110.1 | at least 50 | met |
| sf_hot | stability | stability | phase_margin_deg | 74.26 | at least 55 | met |
| sf_hot | startup | startup | settle_us | 1.319 | at most 20 | met |
| sf_hot | startup | startup_live_low | final_min_ua | 9.733 | at least 9 | met |
| sf_hot | startup | startup_live_high | final_max_ua | 9.733 | at most 11 | met |
| sf_hot | startup | startup_end | end_error_pct | 2.055e-07 | at most 1 | met |
| sf_hot | startup | startup_selfbias_off | start_selfbias_na | 0.00111 | at most 25 | met |
| sf_hot | startup | startup_bank_off | start_bank_na | 0.008179 | at most 25 | met |
| sf_hot | wakeup | wakeup | settle_us | 4.753 | at most 20 | met |
| sf_hot | wakeup | wakeup_live_low | final_min_ua | 9.733 | at least 9 | met |
| sf_hot | wakeup | wakeup_live_high | final_max_ua | 9.733 | at most 11 | met |
| sf_hot | wakeup | wakeup_end | end_error_pct | 3.082e-07 | at most 1 | met |
| sf_hot | wakeup | wakeup_selfbias_off | start_selfbias_na | 0.00111 | at most 25 | met |
| sf_hot | wakeup | wakeup_bank_off | start_bank_na | 0.008179 | at most 25 | met |
| sf_hot | wakeup | pd_outputs_off | off_output_na | 0.05064 | at most 10 | met |
| sf_hot | wakeup | pd_supply_off | off_vdd_na | 2.036 | at most 500 | met |
| sf_hot | isolation | isolation_peak | peak_pct | 2.138 | at most 1 | MISSED |
| sf_hot | isolation | isolation_1us | at_1us_pct | 0.03283 | at most 0.1 | met |
| sf_hot | power | none bound here | code = 18, quiescent_ua = 69.68 | | | |
| fs_cold | accuracy | accuracy | error_pct | 0.1231 | at most 3 | met |
| fs_cold | psrr | psrr | ripple_pct | 0.3878 | at most 1 | met |
| fs_cold | ripple_ac | ripple_band | worst_pct | 0.654 | at most 1 | met |
| fs_cold | compliance | compliance | deviation_pct | 0.08809 | at most 1 | met |
| fs_cold | compliance | saturation_margin | min_margin_mv | 111.1 | at least 50 | met |
| fs_cold | stability | stability | phase_margin_deg | 71.69 | at least 55 | met |
| fs_cold | startup | startup | settle_us | 1.575 | at most 20 | met |
| fs_cold | startup | startup_live_low | final_min_ua | 10.21 | at least 9 | met |
| fs_cold | startup | startup_live_high | final_max_ua | 10.21 | at most 11 | met |
| fs_cold | startup | startup_end | end_error_pct | 0 | at most 1 | met |
| fs_cold | startup | startup_selfbias_off | start_selfbias_na | 3.683e-08 | at most 25 | met |
| fs_cold | startup | startup_bank_off | start_bank_na | 1.531e-07 | at most 25 | met |
| fs_cold | wakeup | wakeup | settle_us | 5.66 | at most 20 | met |
| fs_cold | wakeup | wakeup_live_low | final_min_ua | 10.21 | at least 9 | met |
| fs_cold | wakeup | wakeup_live_high | final_max_ua | 10.21 | at most 11 | met |
| fs_cold | wakeup | wakeup_end | end_error_pct | 9.795e-07 | at most 1 | met |
| fs_cold | wakeup | wakeup_selfbias_off | start_selfbias_na | 3.683e-08 | at most 25 | met |
| fs_cold | wakeup | wakeup_bank_off | start_bank_na | 1.53e-07 | at most 25 | met |
| fs_cold | wakeup | pd_outputs_off | off_output_na | 0.01312 | at most 10 | met |
| fs_cold | wakeup | pd_supply_off | off_vdd_na | 0.181 | at most 500 | met |
| fs_cold | isolation | isolation_peak | peak_pct | 2.011 | at most 1 | MISSED |
| fs_cold | isolation | isolation_1us | at_1us_pct | 0.03876 | at most 0.1 | met |
| fs_cold | power | none bound here | code = 18, quiescent_ua = 62.39 | | | |
| fs_hot | accuracy | accuracy | error_pct | 0.1231 | at most 3 | met |
| fs_hot | psrr | psrr | ripple_pct | 0.4062 | at most 1 | met |
| fs_hot | ripple_ac | ripple_band | worst_pct | 0.5444 | at most 1 | met |
| fs_hot | compliance | compliance | deviation_pct | 0.05825 | at most 1 | met |
| fs_hot | compliance | saturation_margin | min_margin_mv | 129.7 | at least 50 | met |
| fs_hot | stability | stability | phase_margin_deg | 77.95 | at least 55 | met |
| fs_hot | startup | startup | settle_us | 1.703 | at most 20 | met |
| fs_hot | startup | startup_live_low | final_min_ua | 9.748 | at least 9 | met |
| fs_hot | startup | startup_live_high | final_max_ua | 9.748 | at most 11 | met |
| fs_hot | startup | startup_end | end_error_pct | 1.026e-07 | at most 1 | met |
| fs_hot | startup | startup_selfbias_off | start_selfbias_na | 0.0002073 | at most 25 | met |
| fs_hot | startup | startup_bank_off | start_bank_na | 0.001228 | at most 25 | met |
| fs_hot | wakeup | wakeup | settle_us | 4.776 | at most 20 | met |
| fs_hot | wakeup | wakeup_live_low | final_min_ua | 9.748 | at least 9 | met |
| fs_hot | wakeup | wakeup_live_high | final_max_ua | 9.748 | at most 11 | met |
| fs_hot | wakeup | wakeup_end | end_error_pct | 6.155e-07 | at most 1 | met |
| fs_hot | wakeup | wakeup_selfbias_off | start_selfbias_na | 0.0002073 | at most 25 | met |
| fs_hot | wakeup | wakeup_bank_off | start_bank_na | 0.001228 | at most 25 | met |
| fs_hot | wakeup | pd_outputs_off | off_output_na | 0.0261 | at most 10 | met |
| fs_hot | wakeup | pd_supply_off | off_vdd_na | 57.06 | at most 500 | met |
| fs_hot | isolation | isolation_peak | peak_pct | 1.951 | at most 1 | MISSED |
| fs_hot | isolation | isolation_1us | at_1us_pct | 0.02648 | at most 0.1 | met |
| fs_hot | power | none bound here | code = 18, quiescent_ua = 75.08 | | | |
| ss_hot_high_rc | startup | startup | settle_us | 1.66 | at most 20 | met |
| ss_hot_high_rc | startup | startup_live_low | final_min_ua | 9.669 | at least 9 | met |
| ss_hot_high_rc | startup | startup_live_high | final_max_ua | 9.671 | at most 11 | met |
| ss_hot_high_rc | startup | startup_end | end_error_pct | 5.17e-07 | at most 1 | met |
| ss_hot_high_rc | startup | startup_selfbias_off | start_selfbias_na | 0.0001991 | at most 25 | met |
| ss_hot_high_rc | startup | startup_bank_off | start_bank_na | 0.002048 | at most 25 | met |
| ss_hot_high_rc | wakeup | wakeup | settle_us | 5.799 | at most 20 | met |
| ss_hot_high_rc | wakeup | wakeup_live_low | final_min_ua | 9.669 | at least 9 | met |
| ss_hot_high_rc | wakeup | wakeup_live_high | final_max_ua | 9.671 | at most 11 | met |
| ss_hot_high_rc | wakeup | wakeup_end | end_error_pct | 1.138e-06 | at most 1 | met |
| ss_hot_high_rc | wakeup | wakeup_selfbias_off | start_selfbias_na | 0.0001991 | at most 25 | met |
| ss_hot_high_rc | wakeup | wakeup_bank_off | start_bank_na | 0.002048 | at most 25 | met |
| ss_hot_high_rc | wakeup | pd_outputs_off | off_output_na | 0.02791 | at most 10 | met |
| ss_hot_high_rc | wakeup | pd_supply_off | off_vdd_na | 1.371 | at most 500 | met |
