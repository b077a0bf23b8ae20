library (olflopwindow_cabin_pin_D_slope) {
  lu_table_template (olf_constraint_9x7_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    comment : "netlist extracted, sha256 934a28e7c3a24bec; priming pulse 940 ps and quiet time 2820 ps, sized from the relaxed t_CQ of 310.2 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.5" \
          );
          values ( \
            "0.072664, 0.090433, 0.125536, 0.15109, 0.182415, 0.209114, 0.248237", \
            "0.065088, 0.08287, 0.118268, 0.144118, 0.175365, 0.201938, 0.240984", \
            "0.04814, 0.06608, 0.100218, 0.124361, 0.153734, 0.178995, 0.216819", \
            "0.035941, 0.053883, 0.087294, 0.110614, 0.138475, 0.162505, 0.19843", \
            "0.025017, 0.04282, 0.075696, 0.098581, 0.125518, 0.148543, 0.18231", \
            "0.015754, 0.033207, 0.065584, 0.088131, 0.114441, 0.136856, 0.168958", \
            "0.011521, 0.028838, 0.060592, 0.083037, 0.108773, 0.130458, 0.161114", \
            "0.011801, 0.028802, 0.060094, 0.08241, 0.107577, 0.128815, 0.158335", \
            "0.019632, 0.036275, 0.066666, 0.088557, 0.113394, 0.133592, 0.1613" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.5" \
          );
          values ( \
            "-0.025157, -0.04279, -0.074869, -0.095039, -0.118171, -0.136114, -0.155816", \
            "-0.018836, -0.036513, -0.067987, -0.088272, -0.111164, -0.129178, -0.14855", \
            "-0.001417, -0.019305, -0.050111, -0.069716, -0.091895, -0.109437, -0.129063", \
            "0.010642, -0.006991, -0.037512, -0.056866, -0.078653, -0.09581, -0.115138", \
            "0.022111, 0.004853, -0.025374, -0.044608, -0.066142, -0.083107, -0.102274", \
            "0.033085, 0.01627, -0.01355, -0.032769, -0.054163, -0.070958, -0.090098", \
            "0.039123, 0.02284, -0.006536, -0.025823, -0.047201, -0.063948, -0.083039", \
            "0.040686, 0.024544, -0.004447, -0.023834, -0.045266, -0.062043, -0.081196", \
            "0.035069, 0.019193, -0.009198, -0.028651, -0.050224, -0.067176, -0.086447" \
          );
        }
        fall_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.5" \
          );
          values ( \
            "-0.031866, -0.053052, -0.110249, -0.165932, -0.248865, -0.338184, -0.565173", \
            "-0.023523, -0.045327, -0.102697, -0.158431, -0.24147, -0.330954, -0.557987", \
            "-0.002054, -0.022533, -0.078995, -0.134618, -0.217696, -0.307289, -0.532649", \
            "0.018876, -0.001665, -0.057273, -0.111927, -0.194307, -0.283506, -0.506864", \
            "0.044071, 0.022378, -0.033202, -0.087148, -0.168614, -0.257006, -0.477813", \
            "0.074952, 0.052125, -0.004351, -0.05768, -0.138126, -0.225879, -0.444405", \
            "0.10112, 0.077931, 0.021117, -0.032111, -0.112148, -0.198813, -0.41564", \
            "0.119093, 0.096148, 0.039384, -0.013679, -0.093298, -0.179548, -0.394887", \
            "0.140336, 0.117973, 0.061996, 0.009561, -0.069417, -0.154935, -0.368508" \
          );
        }
      }
    }
  }
}
