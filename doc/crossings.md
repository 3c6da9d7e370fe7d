# Crossing runs

Written by `make crossings` (leeward/crossings.py) on 2026-12-25 21:28 UTC. Every run is `python3 -m leeward.bench BENCH --corner CROSSING --extracted`: the bank is the extracted netlist, the other leaves are schematics. Accuracy runs at 27 C, where its row is bound. Rows bound at tt only, stretch rows and mismatch rows are not judged here.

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
| ss_cold_high_vdd | accuracy | accuracy | error_pct | 0.13 | at most 3 | met |
| ss_cold_high_vdd | psrr | psrr | ripple_pct | 0.382 | at most 1 | met |
| ss_cold_high_vdd | ripple_ac | ripple_band | worst_pct | 0.5531 | at most 1 | met |
| ss_cold_high_vdd | compliance | compliance | deviation_pct | 0.1359 | at most 1 | met |
| ss_cold_high_vdd | compliance | saturation_margin | min_margin_mv | 104.9 | at least 50 | met |
| ss_cold_high_vdd | stability | stability | phase_margin_deg | 83.07 | at least 55 | met |
| ss_cold_high_vdd | startup | startup | settle_us | 1.43 | at most 20 | met |
| ss_cold_high_vdd | startup | startup_live_low | final_min_ua | 10.13 | at least 9 | met |
| ss_cold_high_vdd | startup | startup_live_high | final_max_ua | 10.14 | at most 11 | met |
| ss_cold_high_vdd | startup | startup_end | end_error_pct | 7.894e-06 | at most 1 | met |
| ss_cold_high_vdd | startup | startup_selfbias_off | start_selfbias_na | 5.146e-08 | at most 25 | met |
| ss_cold_high_vdd | startup | startup_bank_off | start_bank_na | 2.808e-07 | at most 25 | met |
| ss_cold_high_vdd | wakeup | wakeup | settle_us | 7.368 | at most 20 | met |
| ss_cold_high_vdd | wakeup | wakeup_live_low | final_min_ua | 10.13 | at least 9 | met |
| ss_cold_high_vdd | wakeup | wakeup_live_high | final_max_ua | 10.14 | at most 11 | met |
| ss_cold_high_vdd | wakeup | wakeup_end | end_error_pct | 3.355e-05 | at most 1 | met |
| ss_cold_high_vdd | wakeup | wakeup_selfbias_off | start_selfbias_na | 5.146e-08 | at most 25 | met |
| ss_cold_high_vdd | wakeup | wakeup_bank_off | start_bank_na | 2.807e-07 | at most 25 | met |
| ss_cold_high_vdd | wakeup | pd_outputs_off | off_output_na | 0.01326 | at most 10 | met |
| ss_cold_high_vdd | wakeup | pd_supply_off | off_vdd_na | 0.1641 | at most 500 | met |
| ss_cold_high_vdd | isolation | isolation_peak | peak_pct | 0.5871 | at most 1 | met |
| ss_cold_high_vdd | isolation | isolation_1us | at_1us_pct | 0.0564 | at most 0.1 | met |
| ss_cold_high_vdd | power | none bound here | code = 25, quiescent_ua = 57.17 | | | |
| ss_cold_high_vdd | droop | droop_recovery | recovery_us | 3.781 | at most 20 | met |
| ss_cold_high_vdd | droop | droop_shift | shift_pct | 0.001542 | at most 1 | met |
| ff_hot_low_vdd | accuracy | accuracy | error_pct | 0.4196 | at most 3 | met |
| ff_hot_low_vdd | psrr | psrr | ripple_pct | 0.3023 | at most 1 | met |
| ff_hot_low_vdd | ripple_ac | ripple_band | worst_pct | 0.4755 | at most 1 | met |
| ff_hot_low_vdd | compliance | compliance | deviation_pct | 0.07965 | at most 1 | met |
| ff_hot_low_vdd | compliance | saturation_margin | min_margin_mv | 92.32 | at least 50 | met |
| ff_hot_low_vdd | stability | stability | phase_margin_deg | 72.66 | at least 55 | met |
| ff_hot_low_vdd | startup | startup | settle_us | 2.724 | at most 20 | met |
| ff_hot_low_vdd | startup | startup_live_low | final_min_ua | 9.871 | at least 9 | met |
| ff_hot_low_vdd | startup | startup_live_high | final_max_ua | 9.874 | at most 11 | met |
| ff_hot_low_vdd | startup | startup_end | end_error_pct | 1.013e-07 | at most 1 | met |
| ff_hot_low_vdd | startup | startup_selfbias_off | start_selfbias_na | 0.0009332 | at most 25 | met |
| ff_hot_low_vdd | startup | startup_bank_off | start_bank_na | 0.004407 | at most 25 | met |
| ff_hot_low_vdd | wakeup | wakeup | settle_us | 4.35 | at most 20 | met |
| ff_hot_low_vdd | wakeup | wakeup_live_low | final_min_ua | 9.871 | at least 9 | met |
| ff_hot_low_vdd | wakeup | wakeup_live_high | final_max_ua | 9.874 | at most 11 | met |
| ff_hot_low_vdd | wakeup | wakeup_end | end_error_pct | 3.038e-07 | at most 1 | met |
| ff_hot_low_vdd | wakeup | wakeup_selfbias_off | start_selfbias_na | 0.0009332 | at most 25 | met |
| ff_hot_low_vdd | wakeup | wakeup_bank_off | start_bank_na | 0.004407 | at most 25 | met |
| ff_hot_low_vdd | wakeup | pd_outputs_off | off_output_na | 0.03891 | at most 10 | met |
| ff_hot_low_vdd | wakeup | pd_supply_off | off_vdd_na | 36.78 | at most 500 | met |
| ff_hot_low_vdd | isolation | isolation_peak | peak_pct | 0.5499 | at most 1 | met |
| ff_hot_low_vdd | isolation | isolation_1us | at_1us_pct | 0.04606 | at most 0.1 | met |
| ff_hot_low_vdd | power | none bound here | code = 9, quiescent_ua = 83.91 | | | |
| ff_hot_low_vdd | droop | droop_recovery | recovery_us | 5.017 | at most 20 | met |
| ff_hot_low_vdd | droop | droop_shift | shift_pct | 0.004677 | at most 1 | met |
| ss_cold_low_rc | accuracy | accuracy | error_pct | 0.1898 | at most 3 | met |
| ss_cold_low_rc | psrr | psrr | ripple_pct | 0.3072 | at most 1 | met |
| ss_cold_low_rc | ripple_ac | ripple_band | worst_pct | 0.4337 | at most 1 | met |
| ss_cold_low_rc | compliance | compliance | deviation_pct | 0.1238 | at most 1 | met |
| ss_cold_low_rc | compliance | saturation_margin | min_margin_mv | 102.2 | at least 50 | met |
| ss_cold_low_rc | stability | stability | phase_margin_deg | 66.23 | at least 55 | met |
| ss_cold_low_rc | startup | startup | settle_us | 2.309 | at most 20 | met |
| ss_cold_low_rc | startup | startup_live_low | final_min_ua | 10.11 | at least 9 | met |
| ss_cold_low_rc | startup | startup_live_high | final_max_ua | 10.12 | at most 11 | met |
| ss_cold_low_rc | startup | startup_end | end_error_pct | 0 | at most 1 | met |
| ss_cold_low_rc | startup | startup_selfbias_off | start_selfbias_na | 3.985e-08 | at most 25 | met |
| ss_cold_low_rc | startup | startup_bank_off | start_bank_na | 2.507e-07 | at most 25 | met |
| ss_cold_low_rc | wakeup | wakeup | settle_us | 4.987 | at most 20 | met |
| ss_cold_low_rc | wakeup | wakeup_live_low | final_min_ua | 10.11 | at least 9 | met |
| ss_cold_low_rc | wakeup | wakeup_live_high | final_max_ua | 10.12 | at most 11 | met |
| ss_cold_low_rc | wakeup | wakeup_end | end_error_pct | 0 | at most 1 | met |
| ss_cold_low_rc | wakeup | wakeup_selfbias_off | start_selfbias_na | 3.985e-08 | at most 25 | met |
| ss_cold_low_rc | wakeup | wakeup_bank_off | start_bank_na | 2.507e-07 | at most 25 | met |
| ss_cold_low_rc | wakeup | pd_outputs_off | off_output_na | 0.01043 | at most 10 | met |
| ss_cold_low_rc | wakeup | pd_supply_off | off_vdd_na | 0.1254 | at most 500 | met |
| ss_cold_low_rc | isolation | isolation_peak | peak_pct | 0.5882 | at most 1 | met |
| ss_cold_low_rc | isolation | isolation_1us | at_1us_pct | 0.05748 | at most 0.1 | met |
| ss_cold_low_rc | power | none bound here | code = 7, quiescent_ua = 71.06 | | | |
| ss_cold_low_rc | droop | droop_recovery | recovery_us | 9.216 | at most 20 | met |
| ss_cold_low_rc | droop | droop_shift | shift_pct | 0.0121 | at most 1 | met |
| ff_hot_high_rc | accuracy | accuracy | error_pct | 0.5721 | at most 3 | met |
| ff_hot_high_rc | psrr | psrr | ripple_pct | 0.3827 | at most 1 | met |
| ff_hot_high_rc | ripple_ac | ripple_band | worst_pct | 0.5316 | at most 1 | met |
| ff_hot_high_rc | compliance | compliance | deviation_pct | 0.1187 | at most 1 | met |
| ff_hot_high_rc | compliance | saturation_margin | min_margin_mv | 91.97 | at least 50 | met |
| ff_hot_high_rc | stability | stability | phase_margin_deg | 86.12 | at least 55 | met |
| ff_hot_high_rc | startup | startup | settle_us | 2.101 | at most 20 | met |
| ff_hot_high_rc | startup | startup_live_low | final_min_ua | 9.777 | at least 9 | met |
| ff_hot_high_rc | startup | startup_live_high | final_max_ua | 9.78 | at most 11 | met |
| ff_hot_high_rc | startup | startup_end | end_error_pct | 9.305e-06 | at most 1 | met |
| ff_hot_high_rc | startup | startup_selfbias_off | start_selfbias_na | 0.001416 | at most 25 | met |
| ff_hot_high_rc | startup | startup_bank_off | start_bank_na | 0.004703 | at most 25 | met |
| ff_hot_high_rc | wakeup | wakeup | settle_us | 6.992 | at most 20 | met |
| ff_hot_high_rc | wakeup | wakeup_live_low | final_min_ua | 9.777 | at least 9 | met |
| ff_hot_high_rc | wakeup | wakeup_live_high | final_max_ua | 9.78 | at most 11 | met |
| ff_hot_high_rc | wakeup | wakeup_end | end_error_pct | 3.057e-05 | at most 1 | met |
| ff_hot_high_rc | wakeup | wakeup_selfbias_off | start_selfbias_na | 0.001416 | at most 25 | met |
| ff_hot_high_rc | wakeup | wakeup_bank_off | start_bank_na | 0.004703 | at most 25 | met |
| ff_hot_high_rc | wakeup | pd_outputs_off | off_output_na | 0.04084 | at most 10 | met |
| ff_hot_high_rc | wakeup | pd_supply_off | off_vdd_na | 63.71 | at most 500 | met |
| ff_hot_high_rc | isolation | isolation_peak | peak_pct | 0.5481 | at most 1 | met |
| ff_hot_high_rc | isolation | isolation_1us | at_1us_pct | 0.04329 | at most 0.1 | met |
| ff_hot_high_rc | power | none bound here | code = 26, quiescent_ua = 64.07 | | | |
| ff_hot_high_rc | droop | droop_recovery | recovery_us | 2.994 | at most 20 | met |
| ff_hot_high_rc | droop | droop_shift | shift_pct | 0.001539 | at most 1 | met |
| sf_cold | accuracy | accuracy | error_pct | 0.2037 | at most 3 | met |
| sf_cold | psrr | psrr | ripple_pct | 0.3625 | at most 1 | met |
| sf_cold | ripple_ac | ripple_band | worst_pct | 0.6103 | at most 1 | met |
| sf_cold | compliance | compliance | deviation_pct | 0.1543 | at most 1 | met |
| sf_cold | compliance | saturation_margin | min_margin_mv | 83.68 | at least 50 | met |
| sf_cold | stability | stability | phase_margin_deg | 74.34 | at least 55 | met |
| sf_cold | startup | startup | settle_us | 1.768 | at most 20 | met |
| sf_cold | startup | startup_live_low | final_min_ua | 10.12 | at least 9 | met |
| sf_cold | startup | startup_live_high | final_max_ua | 10.13 | at most 11 | met |
| sf_cold | startup | startup_end | end_error_pct | 1.975e-06 | at most 1 | met |
| sf_cold | startup | startup_selfbias_off | start_selfbias_na | 4.907e-07 | at most 25 | met |
| sf_cold | startup | startup_bank_off | start_bank_na | 2.148e-06 | at most 25 | met |
| sf_cold | wakeup | wakeup | settle_us | 6.546 | at most 20 | met |
| sf_cold | wakeup | wakeup_live_low | final_min_ua | 10.12 | at least 9 | met |
| sf_cold | wakeup | wakeup_live_high | final_max_ua | 10.13 | at most 11 | met |
| sf_cold | wakeup | wakeup_end | end_error_pct | 5.926e-06 | at most 1 | met |
| sf_cold | wakeup | wakeup_selfbias_off | start_selfbias_na | 4.907e-07 | at most 25 | met |
| sf_cold | wakeup | wakeup_bank_off | start_bank_na | 2.148e-06 | at most 25 | met |
| sf_cold | wakeup | pd_outputs_off | off_output_na | 0.01222 | at most 10 | met |
| sf_cold | wakeup | pd_supply_off | off_vdd_na | 0.1445 | at most 500 | met |
| sf_cold | isolation | isolation_peak | peak_pct | 0.6358 | at most 1 | met |
| sf_cold | isolation | isolation_1us | at_1us_pct | 0.06683 | at most 0.1 | met |
| sf_cold | power | none bound here | code = 18, quiescent_ua = 58.73 | | | |
| sf_cold | droop | droop_recovery | recovery_us | 2.952 | at most 20 | met |
| sf_cold | droop | droop_shift | shift_pct | 0.002255 | at most 1 | met |
| sf_hot | accuracy | accuracy | error_pct | 0.2037 | at most 3 | met |
| sf_hot | psrr | psrr | ripple_pct | 0.329 | at most 1 | met |
| sf_hot | ripple_ac | ripple_band | worst_pct | 0.5666 | at most 1 | met |
| sf_hot | compliance | compliance | deviation_pct | 0.08577 | at most 1 | met |
| sf_hot | compliance | saturation_margin | min_margin_mv | 98.48 | at least 50 | met |
| sf_hot | stability | stability | phase_margin_deg | 78.28 | at least 55 | met |
| sf_hot | startup | startup | settle_us | 1.599 | at most 20 | met |
| sf_hot | startup | startup_live_low | final_min_ua | 9.817 | at least 9 | met |
| sf_hot | startup | startup_live_high | final_max_ua | 9.817 | at most 11 | met |
| sf_hot | startup | startup_end | end_error_pct | 9.167e-07 | at most 1 | met |
| sf_hot | startup | startup_selfbias_off | start_selfbias_na | 0.00111 | at most 25 | met |
| sf_hot | startup | startup_bank_off | start_bank_na | 0.007586 | at most 25 | met |
| sf_hot | wakeup | wakeup | settle_us | 4.918 | at most 20 | met |
| sf_hot | wakeup | wakeup_live_low | final_min_ua | 9.817 | at least 9 | met |
| sf_hot | wakeup | wakeup_live_high | final_max_ua | 9.817 | at most 11 | met |
| sf_hot | wakeup | wakeup_end | end_error_pct | 2.139e-06 | at most 1 | met |
| sf_hot | wakeup | wakeup_selfbias_off | start_selfbias_na | 0.00111 | at most 25 | met |
| sf_hot | wakeup | wakeup_bank_off | start_bank_na | 0.007586 | at most 25 | met |
| sf_hot | wakeup | pd_outputs_off | off_output_na | 0.04641 | at most 10 | met |
| sf_hot | wakeup | pd_supply_off | off_vdd_na | 2.027 | at most 500 | met |
| sf_hot | isolation | isolation_peak | peak_pct | 0.5219 | at most 1 | met |
| sf_hot | isolation | isolation_1us | at_1us_pct | 0.0371 | at most 0.1 | met |
| sf_hot | power | none bound here | code = 18, quiescent_ua = 70.94 | | | |
| sf_hot | droop | droop_recovery | recovery_us | 2.298 | at most 20 | met |
| sf_hot | droop | droop_shift | shift_pct | 0.002079 | at most 1 | met |
| fs_cold | accuracy | accuracy | error_pct | 0.1314 | at most 3 | met |
| fs_cold | psrr | psrr | ripple_pct | 0.3521 | at most 1 | met |
| fs_cold | ripple_ac | ripple_band | worst_pct | 0.5213 | at most 1 | met |
| fs_cold | compliance | compliance | deviation_pct | 0.1019 | at most 1 | met |
| fs_cold | compliance | saturation_margin | min_margin_mv | 102.5 | at least 50 | met |
| fs_cold | stability | stability | phase_margin_deg | 77.47 | at least 55 | met |
| fs_cold | startup | startup | settle_us | 1.572 | at most 20 | met |
| fs_cold | startup | startup_live_low | final_min_ua | 10.13 | at least 9 | met |
| fs_cold | startup | startup_live_high | final_max_ua | 10.13 | at most 11 | met |
| fs_cold | startup | startup_end | end_error_pct | 9.873e-07 | at most 1 | met |
| fs_cold | startup | startup_selfbias_off | start_selfbias_na | 3.683e-08 | at most 25 | met |
| fs_cold | startup | startup_bank_off | start_bank_na | 1.077e-07 | at most 25 | met |
| fs_cold | wakeup | wakeup | settle_us | 5.735 | at most 20 | met |
| fs_cold | wakeup | wakeup_live_low | final_min_ua | 10.13 | at least 9 | met |
| fs_cold | wakeup | wakeup_live_high | final_max_ua | 10.13 | at most 11 | met |
| fs_cold | wakeup | wakeup_end | end_error_pct | 4.936e-06 | at most 1 | met |
| fs_cold | wakeup | wakeup_selfbias_off | start_selfbias_na | 3.683e-08 | at most 25 | met |
| fs_cold | wakeup | wakeup_bank_off | start_bank_na | 1.077e-07 | at most 25 | met |
| fs_cold | wakeup | pd_outputs_off | off_output_na | 0.01312 | at most 10 | met |
| fs_cold | wakeup | pd_supply_off | off_vdd_na | 0.187 | at most 500 | met |
| fs_cold | isolation | isolation_peak | peak_pct | 0.6169 | at most 1 | met |
| fs_cold | isolation | isolation_1us | at_1us_pct | 0.04633 | at most 0.1 | met |
| fs_cold | power | none bound here | code = 18, quiescent_ua = 63.06 | | | |
| fs_cold | droop | droop_recovery | recovery_us | 2.249 | at most 20 | met |
| fs_cold | droop | droop_shift | shift_pct | 0.002155 | at most 1 | met |
| fs_hot | accuracy | accuracy | error_pct | 0.1314 | at most 3 | met |
| fs_hot | psrr | psrr | ripple_pct | 0.3535 | at most 1 | met |
| fs_hot | ripple_ac | ripple_band | worst_pct | 0.4651 | at most 1 | met |
| fs_hot | compliance | compliance | deviation_pct | 0.07402 | at most 1 | met |
| fs_hot | compliance | saturation_margin | min_margin_mv | 118 | at least 50 | met |
| fs_hot | stability | stability | phase_margin_deg | 82.12 | at least 55 | met |
| fs_hot | startup | startup | settle_us | 2.441 | at most 20 | met |
| fs_hot | startup | startup_live_low | final_min_ua | 9.83 | at least 9 | met |
| fs_hot | startup | startup_live_high | final_max_ua | 9.831 | at most 11 | met |
| fs_hot | startup | startup_end | end_error_pct | 1.526e-06 | at most 1 | met |
| fs_hot | startup | startup_selfbias_off | start_selfbias_na | 0.0002073 | at most 25 | met |
| fs_hot | startup | startup_bank_off | start_bank_na | 0.00106 | at most 25 | met |
| fs_hot | wakeup | wakeup | settle_us | 5.672 | at most 20 | met |
| fs_hot | wakeup | wakeup_live_low | final_min_ua | 9.83 | at least 9 | met |
| fs_hot | wakeup | wakeup_live_high | final_max_ua | 9.831 | at most 11 | met |
| fs_hot | wakeup | wakeup_end | end_error_pct | 4.069e-06 | at most 1 | met |
| fs_hot | wakeup | wakeup_selfbias_off | start_selfbias_na | 0.0002073 | at most 25 | met |
| fs_hot | wakeup | wakeup_bank_off | start_bank_na | 0.00106 | at most 25 | met |
| fs_hot | wakeup | pd_outputs_off | off_output_na | 0.02524 | at most 10 | met |
| fs_hot | wakeup | pd_supply_off | off_vdd_na | 57.06 | at most 500 | met |
| fs_hot | isolation | isolation_peak | peak_pct | 0.5218 | at most 1 | met |
| fs_hot | isolation | isolation_1us | at_1us_pct | 0.02963 | at most 0.1 | met |
| fs_hot | power | none bound here | code = 18, quiescent_ua = 76.25 | | | |
| fs_hot | droop | droop_recovery | recovery_us | 2.311 | at most 20 | met |
| fs_hot | droop | droop_shift | shift_pct | 0.002147 | at most 1 | met |
| ss_hot_high_rc | startup | startup | settle_us | 2.901 | at most 20 | met |
| ss_hot_high_rc | startup | startup_live_low | final_min_ua | 9.814 | at least 9 | met |
| ss_hot_high_rc | startup | startup_live_high | final_max_ua | 9.816 | at most 11 | met |
| ss_hot_high_rc | startup | startup_end | end_error_pct | 3.158e-06 | at most 1 | met |
| ss_hot_high_rc | startup | startup_selfbias_off | start_selfbias_na | 0.0001991 | at most 25 | met |
| ss_hot_high_rc | startup | startup_bank_off | start_bank_na | 0.001841 | at most 25 | met |
| ss_hot_high_rc | wakeup | wakeup | settle_us | 6.008 | at most 20 | met |
| ss_hot_high_rc | wakeup | wakeup_live_low | final_min_ua | 9.814 | at least 9 | met |
| ss_hot_high_rc | wakeup | wakeup_live_high | final_max_ua | 9.816 | at most 11 | met |
| ss_hot_high_rc | wakeup | wakeup_end | end_error_pct | 7.641e-06 | at most 1 | met |
| ss_hot_high_rc | wakeup | wakeup_selfbias_off | start_selfbias_na | 0.0001991 | at most 25 | met |
| ss_hot_high_rc | wakeup | wakeup_bank_off | start_bank_na | 0.001841 | at most 25 | met |
| ss_hot_high_rc | wakeup | pd_outputs_off | off_output_na | 0.02673 | at most 10 | met |
| ss_hot_high_rc | wakeup | pd_supply_off | off_vdd_na | 1.373 | at most 500 | met |
| ss_hot_high_rc | droop | droop_recovery | recovery_us | 8.458 | at most 20 | met |
| ss_hot_high_rc | droop | droop_shift | shift_pct | 0.005898 | at most 1 | met |
