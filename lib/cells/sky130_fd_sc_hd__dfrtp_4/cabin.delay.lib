library (olflopwindow_cabin_delay) {
  lu_table_template (olf_delay_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157" \
    );
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    comment : "netlist extracted, sha256 09a131673ed4776e; priming pulse 1460 ps and quiet time 4380 ps, sized from the relaxed t_CQ of 484.6 ps";
    pin ("CLK") {
      rise_capacitance : 0.00207044;
      fall_capacitance : 0.00207116;
    }
    pin ("D") {
      rise_capacitance : 0.00215307;
      fall_capacitance : 0.00215213;
    }
    pin ("Q") {
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (olf_delay_7x7_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157" \
          );
          values ( \
            "0.370458, 0.375937, 0.390498, 0.424768, 0.505372, 0.7281660000000001, 1.4281199999999998", \
            "0.37526600000000004, 0.380744, 0.395308, 0.429584, 0.51019, 0.732982, 1.43294", \
            "0.386366, 0.391846, 0.40640699999999996, 0.440678, 0.521282, 0.7440760000000001, 1.44403", \
            "0.411702, 0.417177, 0.431744, 0.466023, 0.546629, 0.769418, 1.4693699999999998", \
            "0.45807, 0.46354199999999995, 0.47811000000000003, 0.512383, 0.592985, 0.81578, 1.51574", \
            "0.521379, 0.5268529999999999, 0.541428, 0.575701, 0.65631, 0.879101, 1.57906", \
            "0.594325, 0.599803, 0.614379, 0.64867, 0.729282, 0.952068, 1.6520299999999999" \
          );
        }
        rise_transition (olf_delay_7x7_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157" \
          );
          values ( \
            "0.0405257, 0.0443147, 0.0548441, 0.0839015, 0.17235499999999998, 0.472027, 1.46524", \
            "0.040589799999999995, 0.0442001, 0.054741500000000005, 0.0838662, 0.172349, 0.472023, 1.46524", \
            "0.0405306, 0.0443137, 0.0548424, 0.0839007, 0.17235599999999998, 0.472027, 1.46524", \
            "0.0405704, 0.0442526, 0.0548598, 0.0839085, 0.172352, 0.472024, 1.46524", \
            "0.040465299999999996, 0.0443473, 0.0548901, 0.0839299, 0.17235599999999998, 0.472028, 1.46524", \
            "0.04043, 0.0442815, 0.054902, 0.0839434, 0.172368, 0.472029, 1.46524", \
            "0.040600000000000004, 0.044337299999999996, 0.0549279, 0.0839618, 0.17238, 0.472031, 1.46524" \
          );
        }
        cell_fall (olf_delay_7x7_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157" \
          );
          values ( \
            "0.465156, 0.470616, 0.48500400000000005, 0.5169349999999999, 0.57961, 0.707118, 1.0261099999999999", \
            "0.46993, 0.475385, 0.489776, 0.521722, 0.584386, 0.711896, 1.0309000000000001", \
            "0.48084, 0.486299, 0.500689, 0.532624, 0.5952970000000001, 0.7228049999999999, 1.0418399999999999", \
            "0.505715, 0.511168, 0.525566, 0.557493, 0.6201760000000001, 0.747681, 1.06678", \
            "0.550622, 0.556077, 0.570472, 0.602417, 0.665087, 0.7925979999999999, 1.1118", \
            "0.611367, 0.6168239999999999, 0.63122, 0.6631549999999999, 0.72584, 0.853349, 1.17266", \
            "0.679803, 0.6852569999999999, 0.699656, 0.731601, 0.794285, 0.9217989999999999, 1.24117" \
          );
        }
        fall_transition (olf_delay_7x7_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157" \
          );
          values ( \
            "0.053311700000000004, 0.0561749, 0.0639802, 0.0820415, 0.12351000000000001, 0.23724, 0.613697", \
            "0.0532926, 0.0561974, 0.0640118, 0.0820223, 0.12349800000000001, 0.237241, 0.6136950000000001", \
            "0.0533104, 0.0561858, 0.0639919, 0.0820402, 0.123504, 0.237238, 0.6136929999999999", \
            "0.0533393, 0.0562245, 0.0639986, 0.0820354, 0.12351999999999999, 0.237238, 0.6136820000000001", \
            "0.0532914, 0.0562118, 0.0640222, 0.08203060000000001, 0.123501, 0.237241, 0.613678", \
            "0.0533395, 0.0562313, 0.0640175, 0.0820467, 0.123516, 0.237234, 0.613663", \
            "0.053329999999999995, 0.0562373, 0.0640379, 0.0820536, 0.12350499999999999, 0.23724, 0.613666" \
          );
        }
      }
    }
    pin ("RESET_B") {
      rise_capacitance : 0.00376482;
      fall_capacitance : 0.00376502;
    }
  }
}
