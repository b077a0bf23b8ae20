library (olflopwindow_cabin_delay) {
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
    comment : "netlist extracted, sha256 934a28e7c3a24bec; priming pulse 940 ps and quiet time 2820 ps, sized from the relaxed t_CQ of 310.2 ps";
    pin ("CLK") {
      rise_capacitance : 0.00203654;
      fall_capacitance : 0.00203733;
    }
    pin ("D") {
      rise_capacitance : 0.0018304100000000002;
      fall_capacitance : 0.00182928;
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
            "0.271903, 0.279121, 0.296235, 0.33859100000000003, 0.44730000000000003, 0.729511, 1.46736", \
            "0.276714, 0.28394600000000003, 0.301058, 0.343411, 0.45211900000000005, 0.734333, 1.47218", \
            "0.28779899999999997, 0.295017, 0.312131, 0.354487, 0.463197, 0.745407, 1.48325", \
            "0.313025, 0.32025099999999995, 0.33738, 0.379713, 0.48843200000000003, 0.770644, 1.50849", \
            "0.35865800000000003, 0.365878, 0.38299, 0.425347, 0.534053, 0.8162659999999999, 1.5541099999999999", \
            "0.42127800000000004, 0.428502, 0.44562, 0.48797, 0.5966739999999999, 0.878893, 1.61675", \
            "0.49406599999999995, 0.5012989999999999, 0.518434, 0.560767, 0.669465, 0.951699, 1.68957" \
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
            "0.0258312, 0.033395600000000004, 0.0538724, 0.110849, 0.26332799999999995, 0.6640900000000001, 1.7151800000000001", \
            "0.0259704, 0.0332757, 0.053898800000000004, 0.11087000000000001, 0.26334199999999996, 0.6640900000000001, 1.71519", \
            "0.0258413, 0.0333926, 0.0538687, 0.110848, 0.26332900000000004, 0.664089, 1.7151800000000001", \
            "0.0259709, 0.0333602, 0.0539657, 0.110888, 0.26335000000000003, 0.664096, 1.7151800000000001", \
            "0.025879100000000002, 0.0333899, 0.0538685, 0.110847, 0.263338, 0.6640900000000001, 1.71519", \
            "0.0258877, 0.0334431, 0.0539012, 0.110873, 0.263341, 0.6641, 1.71519", \
            "0.0258952, 0.033564500000000004, 0.053996699999999995, 0.11089199999999999, 0.263341, 0.664096, 1.71519" \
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
            "0.286866, 0.292159, 0.30326, 0.32586000000000004, 0.375474, 0.498758, 0.817374", \
            "0.29164999999999996, 0.29695699999999997, 0.308043, 0.33063400000000004, 0.380253, 0.5035350000000001, 0.822252", \
            "0.302551, 0.307842, 0.31894, 0.341538, 0.391154, 0.514437, 0.8333769999999999", \
            "0.327296, 0.332604, 0.343724, 0.366315, 0.415933, 0.5392140000000001, 0.8586090000000001", \
            "0.37161900000000003, 0.376925, 0.388043, 0.410623, 0.460243, 0.583524, 0.903714", \
            "0.431631, 0.43693, 0.44803699999999996, 0.47064, 0.520254, 0.643539, 0.964725", \
            "0.499216, 0.504521, 0.515635, 0.53824, 0.587857, 0.711142, 1.0329300000000001" \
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
            "0.0184895, 0.022306, 0.031039300000000002, 0.0526083, 0.11032800000000001, 0.269144, 0.69211", \
            "0.018563, 0.0222598, 0.0309564, 0.0525514, 0.11031, 0.269132, 0.692099", \
            "0.018509499999999998, 0.0223121, 0.0310286, 0.052601, 0.110326, 0.269142, 0.6921090000000001", \
            "0.0187435, 0.0223071, 0.0309942, 0.0526007, 0.110312, 0.269146, 0.692112", \
            "0.018724, 0.022222000000000002, 0.0308836, 0.0525927, 0.110277, 0.269139, 0.692105", \
            "0.0184659, 0.0222915, 0.031052600000000003, 0.052616300000000005, 0.11032800000000001, 0.269148, 0.692108", \
            "0.0185759, 0.022323, 0.0310613, 0.0526208, 0.110333, 0.269148, 0.6921069999999999" \
          );
        }
      }
    }
  }
}
