library (olflopwindow_underhood_delay) {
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
    comment : "netlist extracted, sha256 09a131673ed4776e; priming pulse 2380 ps and quiet time 7140 ps, sized from the relaxed t_CQ of 791.1 ps";
    pin ("CLK") {
      rise_capacitance : 0.00204596;
      fall_capacitance : 0.0020442;
    }
    pin ("D") {
      rise_capacitance : 0.00211976;
      fall_capacitance : 0.00211851;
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
            "0.6240950000000001, 0.6327, 0.655554, 0.707998, 0.8233509999999999, 1.1182999999999998, 2.02236", \
            "0.629538, 0.638146, 0.660995, 0.713447, 0.828801, 1.12375, 2.0278", \
            "0.6419239999999999, 0.65052, 0.673366, 0.7258300000000001, 0.8411810000000001, 1.13613, 2.04018", \
            "0.670578, 0.679187, 0.702025, 0.7544930000000001, 0.869842, 1.16479, 2.0688400000000002", \
            "0.735965, 0.7445700000000001, 0.767424, 0.819883, 0.935237, 1.2301900000000001, 2.1342399999999997", \
            "0.8534299999999999, 0.862033, 0.884892, 0.937351, 1.05271, 1.34766, 2.25171", \
            "1.03152, 1.04012, 1.06298, 1.11544, 1.2308, 1.52574, 2.4298200000000003" \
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
            "0.06635150000000001, 0.07194790000000001, 0.08740179999999999, 0.127466, 0.241157, 0.618983, 1.8908", \
            "0.06637080000000001, 0.0719227, 0.0873838, 0.127468, 0.241157, 0.6189840000000001, 1.89079", \
            "0.066343, 0.0719759, 0.0874084, 0.12745900000000002, 0.241137, 0.6189880000000001, 1.89083", \
            "0.06638079999999999, 0.0719866, 0.0874172, 0.12747, 0.241142, 0.618981, 1.89082", \
            "0.0663635, 0.0719546, 0.0874088, 0.127474, 0.24116200000000002, 0.6189880000000001, 1.89082", \
            "0.0663483, 0.07198009999999999, 0.0874292, 0.127476, 0.241166, 0.618993, 1.89083", \
            "0.0663621, 0.07202249999999999, 0.0874677, 0.127497, 0.241181, 0.618994, 1.89083" \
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
            "0.7628189999999999, 0.7710739999999999, 0.792914, 0.841376, 0.937023, 1.13264, 1.62137", \
            "0.76824, 0.776495, 0.798336, 0.846802, 0.942448, 1.1380599999999998, 1.62685", \
            "0.7805259999999999, 0.788772, 0.8106230000000001, 0.859075, 0.9547279999999999, 1.15035, 1.63926", \
            "0.808913, 0.817156, 0.839015, 0.8874650000000001, 0.9831190000000001, 1.17874, 1.66791", \
            "0.873205, 0.8814500000000001, 0.903306, 0.951761, 1.04742, 1.24303, 1.73266", \
            "0.987313, 0.9955660000000001, 1.01741, 1.0658800000000002, 1.16154, 1.3571600000000001, 1.84741", \
            "1.159, 1.16726, 1.18911, 1.23759, 1.33325, 1.52887, 2.0195499999999997" \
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
            "0.0804092, 0.0849041, 0.0968148, 0.124386, 0.189192, 0.36814600000000003, 0.960219", \
            "0.0804217, 0.08491889999999999, 0.0968177, 0.124381, 0.189202, 0.368149, 0.960216", \
            "0.08041849999999999, 0.0849322, 0.0968223, 0.12437999999999999, 0.189196, 0.36815699999999996, 0.9601989999999999", \
            "0.0804328, 0.0849435, 0.0968305, 0.124369, 0.189208, 0.36815699999999996, 0.9601810000000001", \
            "0.0804422, 0.0849469, 0.09683220000000001, 0.124361, 0.189216, 0.368153, 0.960148", \
            "0.08040470000000001, 0.0849053, 0.0968263, 0.12440699999999999, 0.189192, 0.368154, 0.960095", \
            "0.08044559999999999, 0.0849477, 0.0968519, 0.124413, 0.18921700000000002, 0.36815499999999995, 0.960061" \
          );
        }
      }
    }
    pin ("RESET_B") {
      rise_capacitance : 0.00370475;
      fall_capacitance : 0.0037053;
    }
  }
}
