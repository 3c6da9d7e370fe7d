# Crossing runs

Written by `make crossings` (leeward/crossings.py) on 2026-12-25 15:38 UTC. Every run is `python3 -m leeward.bench BENCH --corner CROSSING --extracted`: the bank is the extracted netlist, the other leaves are schematics. Accuracy runs at 27 C, where its row is bound. Rows bound at tt only, stretch rows and mismatch rows are not judged here.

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
| ss_cold_high_vdd | accuracy | accuracy | error_pct | 0.1168 | at most 3 | met |
| ss_cold_high_vdd | psrr | psrr | ripple_pct | 0.4256 | at most 1 | met |
| ss_cold_high_vdd | ripple_ac | ripple_band | worst_pct | 0.6786 | at most 1 | met |
| ss_cold_high_vdd | compliance | compliance | deviation_pct | 0.1102 | at most 1 | met |
| ss_cold_high_vdd | compliance | saturation_margin | min_margin_mv | 116.7 | at least 50 | met |
| ss_cold_high_vdd | stability | stability | phase_margin_deg | 76.55 | at least 55 | met |
| ss_cold_high_vdd | startup | startup | settle_us | 1.037 | at most 20 | met |
| ss_cold_high_vdd | startup | startup_live_low | final_min_ua | 10.14 | at least 9 | met |
| ss_cold_high_vdd | startup | startup_live_high | final_max_ua | 10.14 | at most 11 | met |
| ss_cold_high_vdd | startup | startup_end | end_error_pct | 1.973e-06 | at most 1 | met |
| ss_cold_high_vdd | startup | startup_selfbias_off | start_selfbias_na | 5.146e-08 | at most 25 | met |
| ss_cold_high_vdd | startup | startup_bank_off | start_bank_na | 3.363e-07 | at most 25 | met |
| ss_cold_high_vdd | wakeup | wakeup | settle_us | 7.119 | at most 20 | met |
| ss_cold_high_vdd | wakeup | wakeup_live_low | final_min_ua | 10.14 | at least 9 | met |
| ss_cold_high_vdd | wakeup | wakeup_live_high | final_max_ua | 10.14 | at most 11 | met |
| ss_cold_high_vdd | wakeup | wakeup_end | end_error_pct | 8.879e-06 | at most 1 | met |
| ss_cold_high_vdd | wakeup | wakeup_selfbias_off | start_selfbias_na | 5.146e-08 | at most 25 | met |
| ss_cold_high_vdd | wakeup | wakeup_bank_off | start_bank_na | 3.363e-07 | at most 25 | met |
| ss_cold_high_vdd | wakeup | pd_outputs_off | off_output_na | 0.01326 | at most 10 | met |
| ss_cold_high_vdd | wakeup | pd_supply_off | off_vdd_na | 0.1622 | at most 500 | met |
| ss_cold_high_vdd | isolation | isolation_peak | peak_pct | 2.263 | at most 1 | MISSED |
| ss_cold_high_vdd | isolation | isolation_1us | at_1us_pct | 0.04755 | at most 0.1 | met |
| ss_cold_high_vdd | power | none bound here | code = 25, quiescent_ua = 56.32 | | | |
| ff_hot_low_vdd | accuracy | accuracy | error_pct | 0.4276 | at most 3 | met |
| ff_hot_low_vdd | psrr | psrr | ripple_pct | 0.3387 | at most 1 | met |
| ff_hot_low_vdd | ripple_ac | ripple_band | worst_pct | 0.4836 | at most 1 | met |
| ff_hot_low_vdd | compliance | compliance | deviation_pct | 0.07266 | at most 1 | met |
| ff_hot_low_vdd | compliance | saturation_margin | min_margin_mv | 104.4 | at least 50 | met |
| ff_hot_low_vdd | stability | stability | phase_margin_deg | 69.73 | at least 55 | met |
| ff_hot_low_vdd | startup | startup | settle_us | 1.734 | at most 20 | met |
| ff_hot_low_vdd | startup | startup_live_low | final_min_ua | 9.872 | at least 9 | met |
| ff_hot_low_vdd | startup | startup_live_high | final_max_ua | 9.875 | at most 11 | met |
| ff_hot_low_vdd | startup | startup_end | end_error_pct | 1.013e-07 | at most 1 | met |
| ff_hot_low_vdd | startup | startup_selfbias_off | start_selfbias_na | 0.0009332 | at most 25 | met |
| ff_hot_low_vdd | startup | startup_bank_off | start_bank_na | 0.004909 | at most 25 | met |
| ff_hot_low_vdd | wakeup | wakeup | settle_us | 3.55 | at most 20 | met |
| ff_hot_low_vdd | wakeup | wakeup_live_low | final_min_ua | 9.872 | at least 9 | met |
| ff_hot_low_vdd | wakeup | wakeup_live_high | final_max_ua | 9.875 | at most 11 | met |
| ff_hot_low_vdd | wakeup | wakeup_end | end_error_pct | 0 | at most 1 | met |
| ff_hot_low_vdd | wakeup | wakeup_selfbias_off | start_selfbias_na | 0.0009332 | at most 25 | met |
| ff_hot_low_vdd | wakeup | wakeup_bank_off | start_bank_na | 0.004909 | at most 25 | met |
| ff_hot_low_vdd | wakeup | pd_outputs_off | off_output_na | 0.04199 | at most 10 | met |
| ff_hot_low_vdd | wakeup | pd_supply_off | off_vdd_na | 36.79 | at most 500 | met |
| ff_hot_low_vdd | isolation | isolation_peak | peak_pct | 1.941 | at most 1 | MISSED |
| ff_hot_low_vdd | isolation | isolation_1us | at_1us_pct | 0.03983 | at most 0.1 | met |
| ff_hot_low_vdd | power | none bound here | code = 9, quiescent_ua = 82.82 | | | |
| ss_cold_low_rc | accuracy | accuracy | error_pct | 0.1803 | at most 3 | met |
| ss_cold_low_rc | psrr | psrr | ripple_pct | 0.3373 | at most 1 | met |
| ss_cold_low_rc | ripple_ac | ripple_band | worst_pct | 0.5645 | at most 1 | met |
| ss_cold_low_rc | compliance | compliance | deviation_pct | 0.08788 | at most 1 | met |
| ss_cold_low_rc | compliance | saturation_margin | min_margin_mv | 116.6 | at least 50 | met |
| ss_cold_low_rc | stability | stability | phase_margin_deg | 61.92 | at least 55 | met |
| ss_cold_low_rc | startup | startup | settle_us | 2.15 | at most 20 | met |
| ss_cold_low_rc | startup | startup_live_low | final_min_ua | 10.11 | at least 9 | met |
| ss_cold_low_rc | startup | startup_live_high | final_max_ua | 10.12 | at most 11 | met |
| ss_cold_low_rc | startup | startup_end | end_error_pct | 0 | at most 1 | met |
| ss_cold_low_rc | startup | startup_selfbias_off | start_selfbias_na | 3.985e-08 | at most 25 | met |
| ss_cold_low_rc | startup | startup_bank_off | start_bank_na | 3e-07 | at most 25 | met |
| ss_cold_low_rc | wakeup | wakeup | settle_us | 4.833 | at most 20 | met |
| ss_cold_low_rc | wakeup | wakeup_live_low | final_min_ua | 10.11 | at least 9 | met |
| ss_cold_low_rc | wakeup | wakeup_live_high | final_max_ua | 10.12 | at most 11 | met |
| ss_cold_low_rc | wakeup | wakeup_end | end_error_pct | 0 | at most 1 | met |
| ss_cold_low_rc | wakeup | wakeup_selfbias_off | start_selfbias_na | 3.985e-08 | at most 25 | met |
| ss_cold_low_rc | wakeup | wakeup_bank_off | start_bank_na | 3e-07 | at most 25 | met |
| ss_cold_low_rc | wakeup | pd_outputs_off | off_output_na | 0.01043 | at most 10 | met |
| ss_cold_low_rc | wakeup | pd_supply_off | off_vdd_na | 0.121 | at most 500 | met |
| ss_cold_low_rc | isolation | isolation_peak | peak_pct | 2.256 | at most 1 | MISSED |
| ss_cold_low_rc | isolation | isolation_1us | at_1us_pct | 0.04718 | at most 0.1 | met |
| ss_cold_low_rc | power | none bound here | code = 7, quiescent_ua = 70.2 | | | |
| ff_hot_high_rc | accuracy | accuracy | error_pct | 0.5582 | at most 3 | met |
| ff_hot_high_rc | psrr | psrr | ripple_pct | 0.436 | at most 1 | met |
| ff_hot_high_rc | ripple_ac | ripple_band | worst_pct | 0.5918 | at most 1 | met |
| ff_hot_high_rc | compliance | compliance | deviation_pct | 0.1122 | at most 1 | met |
| ff_hot_high_rc | compliance | saturation_margin | min_margin_mv | 104 | at least 50 | met |
| ff_hot_high_rc | stability | stability | phase_margin_deg | 80.88 | at least 55 | met |
| ff_hot_high_rc | startup | startup | settle_us | 1.719 | at most 20 | met |
| ff_hot_high_rc | startup | startup_live_low | final_min_ua | 9.778 | at least 9 | met |
| ff_hot_high_rc | startup | startup_live_high | final_max_ua | 9.781 | at most 11 | met |
| ff_hot_high_rc | startup | startup_end | end_error_pct | 9.205e-07 | at most 1 | met |
| ff_hot_high_rc | startup | startup_selfbias_off | start_selfbias_na | 0.001416 | at most 25 | met |
| ff_hot_high_rc | startup | startup_bank_off | start_bank_na | 0.005242 | at most 25 | met |
| ff_hot_high_rc | wakeup | wakeup | settle_us | 6.115 | at most 20 | met |
| ff_hot_high_rc | wakeup | wakeup_live_low | final_min_ua | 9.778 | at least 9 | met |
| ff_hot_high_rc | wakeup | wakeup_live_high | final_max_ua | 9.781 | at most 11 | met |
| ff_hot_high_rc | wakeup | wakeup_end | end_error_pct | 3.783e-06 | at most 1 | met |
| ff_hot_high_rc | wakeup | wakeup_selfbias_off | start_selfbias_na | 0.001416 | at most 25 | met |
| ff_hot_high_rc | wakeup | wakeup_bank_off | start_bank_na | 0.005242 | at most 25 | met |
| ff_hot_high_rc | wakeup | pd_outputs_off | off_output_na | 0.04407 | at most 10 | met |
| ff_hot_high_rc | wakeup | pd_supply_off | off_vdd_na | 63.71 | at most 500 | met |
| ff_hot_high_rc | isolation | isolation_peak | peak_pct | 1.937 | at most 1 | MISSED |
| ff_hot_high_rc | isolation | isolation_1us | at_1us_pct | 0.03815 | at most 0.1 | met |
| ff_hot_high_rc | power | none bound here | code = 26, quiescent_ua = 63.01 | | | |
| sf_cold | accuracy | accuracy | error_pct | 0.1905 | at most 3 | met |
| sf_cold | psrr | psrr | ripple_pct | 0.4005 | at most 1 | met |
| sf_cold | ripple_ac | ripple_band | worst_pct | 0.673 | at most 1 | met |
| sf_cold | compliance | compliance | deviation_pct | 0.1129 | at most 1 | met |
| sf_cold | compliance | saturation_margin | min_margin_mv | 91.84 | at least 50 | met |
| sf_cold | stability | stability | phase_margin_deg | 68.64 | at least 55 | met |
| sf_cold | startup | startup | settle_us | 1.6 | at most 20 | met |
| sf_cold | startup | startup_live_low | final_min_ua | 10.12 | at least 9 | met |
| sf_cold | startup | startup_live_high | final_max_ua | 10.13 | at most 11 | met |
| sf_cold | startup | startup_end | end_error_pct | 0 | at most 1 | met |
| sf_cold | startup | startup_selfbias_off | start_selfbias_na | 4.907e-07 | at most 25 | met |
| sf_cold | startup | startup_bank_off | start_bank_na | 2.536e-06 | at most 25 | met |
| sf_cold | wakeup | wakeup | settle_us | 6.331 | at most 20 | met |
| sf_cold | wakeup | wakeup_live_low | final_min_ua | 10.12 | at least 9 | met |
| sf_cold | wakeup | wakeup_live_high | final_max_ua | 10.13 | at most 11 | met |
| sf_cold | wakeup | wakeup_end | end_error_pct | 9.875e-07 | at most 1 | met |
| sf_cold | wakeup | wakeup_selfbias_off | start_selfbias_na | 4.907e-07 | at most 25 | met |
| sf_cold | wakeup | wakeup_bank_off | start_bank_na | 2.536e-06 | at most 25 | met |
| sf_cold | wakeup | pd_outputs_off | off_output_na | 0.01222 | at most 10 | met |
| sf_cold | wakeup | pd_supply_off | off_vdd_na | 0.1385 | at most 500 | met |
| sf_cold | isolation | isolation_peak | peak_pct | 2.227 | at most 1 | MISSED |
| sf_cold | isolation | isolation_1us | at_1us_pct | 0.05546 | at most 0.1 | met |
| sf_cold | power | none bound here | code = 18, quiescent_ua = 57.76 | | | |
| sf_hot | accuracy | accuracy | error_pct | 0.1905 | at most 3 | met |
| sf_hot | psrr | psrr | ripple_pct | 0.3726 | at most 1 | met |
| sf_hot | ripple_ac | ripple_band | worst_pct | 0.5567 | at most 1 | met |
| sf_hot | compliance | compliance | deviation_pct | 0.07134 | at most 1 | met |
| sf_hot | compliance | saturation_margin | min_margin_mv | 110.6 | at least 50 | met |
| sf_hot | stability | stability | phase_margin_deg | 74.19 | at least 55 | met |
| sf_hot | startup | startup | settle_us | 1.311 | at most 20 | met |
| sf_hot | startup | startup_live_low | final_min_ua | 9.818 | at least 9 | met |
| sf_hot | startup | startup_live_high | final_max_ua | 9.818 | at most 11 | met |
| sf_hot | startup | startup_end | end_error_pct | 1.019e-07 | at most 1 | met |
| sf_hot | startup | startup_selfbias_off | start_selfbias_na | 0.00111 | at most 25 | met |
| sf_hot | startup | startup_bank_off | start_bank_na | 0.008172 | at most 25 | met |
| sf_hot | wakeup | wakeup | settle_us | 4.745 | at most 20 | met |
| sf_hot | wakeup | wakeup_live_low | final_min_ua | 9.818 | at least 9 | met |
| sf_hot | wakeup | wakeup_live_high | final_max_ua | 9.818 | at most 11 | met |
| sf_hot | wakeup | wakeup_end | end_error_pct | 2.037e-07 | at most 1 | met |
| sf_hot | wakeup | wakeup_selfbias_off | start_selfbias_na | 0.00111 | at most 25 | met |
| sf_hot | wakeup | wakeup_bank_off | start_bank_na | 0.008172 | at most 25 | met |
| sf_hot | wakeup | pd_outputs_off | off_output_na | 0.05064 | at most 10 | met |
| sf_hot | wakeup | pd_supply_off | off_vdd_na | 2.036 | at most 500 | met |
| sf_hot | isolation | isolation_peak | peak_pct | 2.128 | at most 1 | MISSED |
| sf_hot | isolation | isolation_1us | at_1us_pct | 0.03249 | at most 0.1 | met |
| sf_hot | power | none bound here | code = 18, quiescent_ua = 69.89 | | | |
| fs_cold | accuracy | accuracy | error_pct | 0.12 | at most 3 | met |
| fs_cold | psrr | psrr | ripple_pct | 0.3906 | at most 1 | met |
| fs_cold | ripple_ac | ripple_band | worst_pct | 0.6587 | at most 1 | met |
| fs_cold | compliance | compliance | deviation_pct | 0.08862 | at most 1 | met |
| fs_cold | compliance | saturation_margin | min_margin_mv | 110.7 | at least 50 | met |
| fs_cold | stability | stability | phase_margin_deg | 71.74 | at least 55 | met |
| fs_cold | startup | startup | settle_us | 1.584 | at most 20 | met |
| fs_cold | startup | startup_live_low | final_min_ua | 10.13 | at least 9 | met |
| fs_cold | startup | startup_live_high | final_max_ua | 10.13 | at most 11 | met |
| fs_cold | startup | startup_end | end_error_pct | 0 | at most 1 | met |
| fs_cold | startup | startup_selfbias_off | start_selfbias_na | 3.683e-08 | at most 25 | met |
| fs_cold | startup | startup_bank_off | start_bank_na | 1.539e-07 | at most 25 | met |
| fs_cold | wakeup | wakeup | settle_us | 5.663 | at most 20 | met |
| fs_cold | wakeup | wakeup_live_low | final_min_ua | 10.13 | at least 9 | met |
| fs_cold | wakeup | wakeup_live_high | final_max_ua | 10.13 | at most 11 | met |
| fs_cold | wakeup | wakeup_end | end_error_pct | 9.871e-07 | at most 1 | met |
| fs_cold | wakeup | wakeup_selfbias_off | start_selfbias_na | 3.683e-08 | at most 25 | met |
| fs_cold | wakeup | wakeup_bank_off | start_bank_na | 1.538e-07 | at most 25 | met |
| fs_cold | wakeup | pd_outputs_off | off_output_na | 0.01312 | at most 10 | met |
| fs_cold | wakeup | pd_supply_off | off_vdd_na | 0.1809 | at most 500 | met |
| fs_cold | isolation | isolation_peak | peak_pct | 2.023 | at most 1 | MISSED |
| fs_cold | isolation | isolation_1us | at_1us_pct | 0.03909 | at most 0.1 | met |
| fs_cold | power | none bound here | code = 18, quiescent_ua = 62.19 | | | |
| fs_hot | accuracy | accuracy | error_pct | 0.12 | at most 3 | met |
| fs_hot | psrr | psrr | ripple_pct | 0.4012 | at most 1 | met |
| fs_hot | ripple_ac | ripple_band | worst_pct | 0.5378 | at most 1 | met |
| fs_hot | compliance | compliance | deviation_pct | 0.05785 | at most 1 | met |
| fs_hot | compliance | saturation_margin | min_margin_mv | 130.2 | at least 50 | met |
| fs_hot | stability | stability | phase_margin_deg | 77.83 | at least 55 | met |
| fs_hot | startup | startup | settle_us | 1.695 | at most 20 | met |
| fs_hot | startup | startup_live_low | final_min_ua | 9.832 | at least 9 | met |
| fs_hot | startup | startup_live_high | final_max_ua | 9.832 | at most 11 | met |
| fs_hot | startup | startup_end | end_error_pct | 1.017e-07 | at most 1 | met |
| fs_hot | startup | startup_selfbias_off | start_selfbias_na | 0.0002073 | at most 25 | met |
| fs_hot | startup | startup_bank_off | start_bank_na | 0.001226 | at most 25 | met |
| fs_hot | wakeup | wakeup | settle_us | 4.762 | at most 20 | met |
| fs_hot | wakeup | wakeup_live_low | final_min_ua | 9.832 | at least 9 | met |
| fs_hot | wakeup | wakeup_live_high | final_max_ua | 9.832 | at most 11 | met |
| fs_hot | wakeup | wakeup_end | end_error_pct | 5.085e-07 | at most 1 | met |
| fs_hot | wakeup | wakeup_selfbias_off | start_selfbias_na | 0.0002073 | at most 25 | met |
| fs_hot | wakeup | wakeup_bank_off | start_bank_na | 0.001226 | at most 25 | met |
| fs_hot | wakeup | pd_outputs_off | off_output_na | 0.0261 | at most 10 | met |
| fs_hot | wakeup | pd_supply_off | off_vdd_na | 57.06 | at most 500 | met |
| fs_hot | isolation | isolation_peak | peak_pct | 1.94 | at most 1 | MISSED |
| fs_hot | isolation | isolation_1us | at_1us_pct | 0.02623 | at most 0.1 | met |
| fs_hot | power | none bound here | code = 18, quiescent_ua = 75.3 | | | |
| ss_hot_high_rc | startup | startup | settle_us | 1.66 | at most 20 | met |
| ss_hot_high_rc | startup | startup_live_low | final_min_ua | 9.815 | at least 9 | met |
| ss_hot_high_rc | startup | startup_live_high | final_max_ua | 9.817 | at most 11 | met |
| ss_hot_high_rc | startup | startup_end | end_error_pct | 3.056e-07 | at most 1 | met |
| ss_hot_high_rc | startup | startup_selfbias_off | start_selfbias_na | 0.0001991 | at most 25 | met |
| ss_hot_high_rc | startup | startup_bank_off | start_bank_na | 0.002044 | at most 25 | met |
| ss_hot_high_rc | wakeup | wakeup | settle_us | 5.781 | at most 20 | met |
| ss_hot_high_rc | wakeup | wakeup_live_low | final_min_ua | 9.815 | at least 9 | met |
| ss_hot_high_rc | wakeup | wakeup_live_high | final_max_ua | 9.817 | at most 11 | met |
| ss_hot_high_rc | wakeup | wakeup_end | end_error_pct | 1.019e-06 | at most 1 | met |
| ss_hot_high_rc | wakeup | wakeup_selfbias_off | start_selfbias_na | 0.0001991 | at most 25 | met |
| ss_hot_high_rc | wakeup | wakeup_bank_off | start_bank_na | 0.002044 | at most 25 | met |
| ss_hot_high_rc | wakeup | pd_outputs_off | off_output_na | 0.02791 | at most 10 | met |
| ss_hot_high_rc | wakeup | pd_supply_off | off_vdd_na | 1.371 | at most 500 | met |
