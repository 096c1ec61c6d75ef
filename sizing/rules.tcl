namespace eval glean::sizing {
    variable designs {
        lsdn {cell glean_lsdn_ss_x1 keeper {MP6}}
        lsup {cell glean_lsup_ss_x1 keeper {MN6 MP7 MN7}}
    }

    # forms with whether their misses fail, corners where a miss fails, rules, figures shown
    variable gates {
        ctrl_charge {
            forms {library judged published shown}
            judged {ss_cold sf_cold_lo fs_cold_lo}
            rules {
                lsdn {{ctrl_80_ns max 2.5}}
                lsup {{ctrl_80_ns max 2.5}}
            }
            shown {
                lsdn {ctrl_80_ns ctrl_phase_end_v}
                lsup {ctrl_80_ns ctrl_phase_end_v}
            }
        }
        x_floor {
            forms {library judged no_keeper judged published shown}
            judged {fast ss_cold sf_cold_lo sf_cold_hi fs_cold_lo fs_cold_hi}
            rules {
                lsdn {{x_end_v max 0.1*vdd}}
                lsup {{x_end_v max 0.1*vddh}}
            }
            shown {
                lsdn {x_end_v ctrl_at_fall_v}
                lsup {x_end_v}
            }
        }
        startup {
            forms {library judged no_keeper shown published shown}
            judged all
            rules {
                lsdn {{y_error_v max 0.1*vdd}}
                lsup {{y_error_v max 0.1*vddh}}
            }
            shown {
                lsdn {y_error_v}
                lsup {y_error_v}
            }
        }
        input_limits {
            forms {library judged published shown}
            judged all
            rules {
                lsdn {{y_high_v min 0.9*vdd} {y_low_v max 0.1*vdd}}
                lsup {{y_high_v min 0.9*vddh} {y_low_v max 0.1*vddh}}
            }
            shown {
                lsdn {max_transition_ns min_pulse_width_ns y_high_v y_low_v past_edge_y_low_v past_width_y_high_v}
                lsup {max_transition_ns min_pulse_width_ns y_high_v y_low_v}
            }
        }
        gate_stress {
            forms {library judged published shown}
            judged all
            rules {
                lsdn {{thin_oxide_peak_v max 1.65} {thin_oxide_held_v max vdd+0.01} {junction_forward_v max 0.3}}
                lsup {{thin_oxide_peak_v max 1.65} {thin_oxide_held_v max vdd+0.01} {junction_forward_v max 0.3}}
            }
            shown {
                lsdn {thin_oxide_peak_v thin_oxide_held_v junction_forward_v outb_min_v x_min_v}
                lsup {thin_oxide_peak_v thin_oxide_held_v junction_forward_v outb_min_v}
            }
        }
        toggle {
            forms {library judged published shown}
            judged all
            rules {
                lsdn {{delay_rise_ns max 2.5} {delay_fall_ns max 2.5}}
                lsup {{delay_rise_ns max 2.5} {delay_fall_ns max 2.5}}
            }
            shown {
                lsdn {delay_rise_ns delay_fall_ns energy_total_fj energy_a_fj}
                lsup {delay_rise_ns delay_fall_ns energy_total_fj energy_a_fj ctrl_min_v ctrl_max_v}
            }
        }
    }
}
