library (olflopwindow_underhood_delay) {
  lu_table_template (olf_delay_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058" \
    );
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    comment : "netlist extracted, sha256 934a28e7c3a24bec; priming pulse 1510 ps and quiet time 4530 ps, sized from the relaxed t_CQ of 501.1 ps";
    pin ("CLK") {
      rise_capacitance : 0.00201241;
      fall_capacitance : 0.0020105;
    }
    pin ("D") {
      rise_capacitance : 0.0017976099999999998;
      fall_capacitance : 0.00179556;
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
            "0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058" \
          );
          values ( \
            "0.43733, 0.447281, 0.470384, 0.525676, 0.666027, 1.02997, 1.9815999999999998", \
            "0.44278300000000004, 0.452732, 0.475839, 0.531131, 0.671479, 1.03543, 1.98705", \
            "0.455167, 0.465121, 0.48823200000000005, 0.5435249999999999, 0.6838719999999999, 1.04782, 1.99944", \
            "0.48386, 0.49381200000000003, 0.516925, 0.572217, 0.712563, 1.07651, 2.02813", \
            "0.549061, 0.559013, 0.582119, 0.6374120000000001, 0.77776, 1.14171, 2.09334", \
            "0.66546, 0.675414, 0.698527, 0.753817, 0.894161, 1.2581099999999998, 2.20975", \
            "0.842832, 0.852801, 0.875933, 0.931224, 1.0715599999999998, 1.43554, 2.38719" \
          );
        }
        rise_transition (olf_delay_7x7_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058" \
          );
          values ( \
            "0.0371862, 0.0470175, 0.0732386, 0.145459, 0.340708, 0.8556090000000001, 2.20661", \
            "0.037146700000000005, 0.047004699999999996, 0.0732489, 0.145452, 0.340714, 0.8556079999999999, 2.20661", \
            "0.0372335, 0.0470497, 0.0732718, 0.145467, 0.340705, 0.8556090000000001, 2.20662", \
            "0.037246499999999995, 0.0470335, 0.07328029999999999, 0.145455, 0.340702, 0.855607, 2.20662", \
            "0.037186300000000005, 0.0470267, 0.0732524, 0.14546, 0.34072399999999997, 0.855615, 2.20662", \
            "0.0371875, 0.0470222, 0.0732791, 0.145453, 0.340725, 0.855617, 2.20662", \
            "0.037341, 0.0471051, 0.0733541, 0.145482, 0.340731, 0.855622, 2.20662" \
          );
        }
        cell_fall (olf_delay_7x7_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058" \
          );
          values ( \
            "0.46686900000000003, 0.474505, 0.490828, 0.52462, 0.600228, 0.7897540000000001, 1.26919", \
            "0.472295, 0.479919, 0.496241, 0.530038, 0.605647, 0.795172, 1.27498", \
            "0.484554, 0.49221699999999996, 0.508519, 0.542323, 0.617932, 0.8074560000000001, 1.2880699999999998", \
            "0.512933, 0.520587, 0.536894, 0.5707000000000001, 0.646309, 0.835834, 1.3181500000000002", \
            "0.576902, 0.584543, 0.600857, 0.634664, 0.710273, 0.899798, 1.38531", \
            "0.689984, 0.697603, 0.7139260000000001, 0.74773, 0.8233400000000001, 1.01286, 1.5030299999999999", \
            "0.860391, 0.868058, 0.88437, 0.918182, 0.993794, 1.18332, 1.67733" \
          );
        }
        fall_transition (olf_delay_7x7_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058" \
          );
          values ( \
            "0.027339500000000003, 0.0329524, 0.0466079, 0.0805476, 0.17195, 0.42180399999999996, 1.0846900000000002", \
            "0.0273686, 0.0329742, 0.0465984, 0.0805725, 0.17194399999999999, 0.421803, 1.0847", \
            "0.027335, 0.0330261, 0.0465551, 0.080595, 0.171958, 0.421799, 1.0847", \
            "0.027381, 0.0330403, 0.0465079, 0.08060980000000001, 0.171958, 0.42178899999999997, 1.0846900000000002", \
            "0.0273731, 0.0330173, 0.046555799999999994, 0.0806135, 0.171951, 0.421799, 1.0847", \
            "0.027388100000000002, 0.032995, 0.046591099999999996, 0.08059390000000001, 0.17193899999999998, 0.42180399999999996, 1.0846900000000002", \
            "0.0273709, 0.0330556, 0.046567, 0.0806118, 0.171964, 0.421801, 1.08471" \
          );
        }
      }
    }
  }
}
