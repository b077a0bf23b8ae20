library (olflopwindow_underhood_delay) {
  lu_table_template (olf_delay_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00146744, 0.00430675, 0.0126398, 0.0370963, 0.108873, 0.319529" \
    );
  }
  cell ("sky130_fd_sc_hd__dfsbp_2") {
    comment : "netlist extracted, sha256 0cb77fb7a612716f; priming pulse 3600 ps and quiet time 10800 ps, sized from the relaxed t_CQ of 1197.6 ps";
    pin ("CLK") {
      rise_capacitance : 0.00201315;
      fall_capacitance : 0.0020108;
    }
    pin ("D") {
      rise_capacitance : 0.00245129;
      fall_capacitance : 0.0024514100000000002;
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
            "0.0005, 0.00146744, 0.00430675, 0.0126398, 0.0370963, 0.108873, 0.319529" \
          );
          values ( \
            "1.15791, 1.16878, 1.1926199999999998, 1.24123, 1.3601500000000002, 1.70223, 2.70288", \
            "1.1634200000000001, 1.17429, 1.1981300000000001, 1.2467300000000001, 1.3656700000000002, 1.70775, 2.70839", \
            "1.17603, 1.1869100000000001, 1.21073, 1.2593299999999998, 1.3782699999999999, 1.7203499999999998, 2.7209899999999996", \
            "1.20479, 1.21564, 1.23949, 1.28808, 1.40702, 1.7490999999999999, 2.7497399999999996", \
            "1.2691700000000001, 1.28003, 1.3038699999999999, 1.35247, 1.47141, 1.81349, 2.81413", \
            "1.3826500000000002, 1.39352, 1.41736, 1.46596, 1.5848900000000001, 1.92698, 2.92762", \
            "1.5565499999999999, 1.56743, 1.59125, 1.6398599999999999, 1.7587899999999999, 2.10087, 3.10151" \
          );
        }
        rise_transition (olf_delay_7x7_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00146744, 0.00430675, 0.0126398, 0.0370963, 0.108873, 0.319529" \
          );
          values ( \
            "0.0535201, 0.0593759, 0.07418040000000001, 0.11819400000000001, 0.27187, 0.752907, 2.17173", \
            "0.0534957, 0.0593909, 0.0741642, 0.11819, 0.271894, 0.752904, 2.17173", \
            "0.053458599999999995, 0.059528199999999996, 0.07414849999999999, 0.118172, 0.271899, 0.752911, 2.17175", \
            "0.0534313, 0.0595095, 0.0741043, 0.118164, 0.271892, 0.75291, 2.17175", \
            "0.0534666, 0.059412, 0.0741461, 0.118184, 0.271892, 0.75291, 2.17175", \
            "0.0535341, 0.0594518, 0.0741925, 0.118188, 0.271897, 0.7529260000000001, 2.17175", \
            "0.0534772, 0.059530700000000006, 0.074166, 0.118175, 0.271901, 0.7529199999999999, 2.17175" \
          );
        }
        cell_fall (olf_delay_7x7_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00146744, 0.00430675, 0.0126398, 0.0370963, 0.108873, 0.319529" \
          );
          values ( \
            "0.687188, 0.6936720000000001, 0.7084969999999999, 0.739533, 0.807971, 0.987487, 1.50534", \
            "0.692611, 0.69909, 0.713918, 0.744952, 0.813391, 0.992907, 1.5108199999999998", \
            "0.7048949999999999, 0.7114149999999999, 0.726228, 0.757254, 0.825686, 1.0052, 1.52325", \
            "0.733352, 0.739866, 0.7546860000000001, 0.785701, 0.854136, 1.0336500000000002, 1.55198", \
            "0.797958, 0.804424, 0.81925, 0.8502799999999999, 0.9187179999999999, 1.09823, 1.6171", \
            "0.912511, 0.919024, 0.933841, 0.964875, 1.03331, 1.21282, 1.73245", \
            "1.0843699999999998, 1.0908699999999998, 1.10569, 1.13673, 1.20517, 1.38469, 1.90493" \
          );
        }
        fall_transition (olf_delay_7x7_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00146744, 0.00430675, 0.0126398, 0.0370963, 0.108873, 0.319529" \
          );
          values ( \
            "0.030181, 0.034131100000000004, 0.043719, 0.0688473, 0.142486, 0.373319, 1.0688900000000001", \
            "0.0302139, 0.0341706, 0.043741300000000004, 0.0688439, 0.142481, 0.373324, 1.06888", \
            "0.0304043, 0.0340544, 0.0436397, 0.0687874, 0.142487, 0.37331200000000003, 1.0689000000000002", \
            "0.030405, 0.034150799999999995, 0.0436588, 0.06877899999999999, 0.142486, 0.373318, 1.0689000000000002", \
            "0.030302199999999998, 0.0342072, 0.043749, 0.068821, 0.142466, 0.37332499999999996, 1.0689000000000002", \
            "0.0303873, 0.03404, 0.0436529, 0.0688072, 0.142486, 0.373316, 1.0689000000000002", \
            "0.0302924, 0.034073700000000005, 0.043684600000000004, 0.06884610000000001, 0.14249, 0.37332299999999996, 1.0688900000000001" \
          );
        }
      }
    }
    pin ("Q_N") {
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (olf_delay_7x7_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00146744, 0.00430675, 0.0126398, 0.0370963, 0.108873, 0.319529" \
          );
          values ( \
            "0.536944, 0.5507770000000001, 0.583095, 0.652686, 0.801496, 1.15486, 2.1565", \
            "0.54237, 0.556195, 0.588518, 0.658109, 0.806918, 1.16028, 2.1619200000000003", \
            "0.5546570000000001, 0.568485, 0.600817, 0.670406, 0.819216, 1.17258, 2.1742199999999996", \
            "0.583106, 0.596931, 0.629268, 0.6988540000000001, 0.847664, 1.20103, 2.20267", \
            "0.647704, 0.661517, 0.6938479999999999, 0.763437, 0.9122469999999999, 1.26562, 2.26725", \
            "0.7622530000000001, 0.776086, 0.8084210000000001, 0.878017, 1.02684, 1.38021, 2.38184", \
            "0.9340579999999999, 0.947904, 0.980249, 1.0498699999999999, 1.19871, 1.55209, 2.5537199999999998" \
          );
        }
        rise_transition (olf_delay_7x7_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00146744, 0.00430675, 0.0126398, 0.0370963, 0.108873, 0.319529" \
          );
          values ( \
            "0.0602624, 0.07016119999999999, 0.09496120000000001, 0.15579099999999999, 0.30935399999999996, 0.765303, 2.17687", \
            "0.0602908, 0.0701602, 0.094959, 0.155798, 0.309351, 0.765302, 2.17686", \
            "0.060247999999999996, 0.0700808, 0.0949088, 0.15576900000000002, 0.309351, 0.765309, 2.17687", \
            "0.060299, 0.0700252, 0.09486889999999999, 0.155788, 0.309344, 0.765309, 2.17687", \
            "0.0603189, 0.0701395, 0.0949422, 0.155803, 0.30934300000000003, 0.7653110000000001, 2.17687", \
            "0.0602197, 0.07012779999999999, 0.0949475, 0.155781, 0.309363, 0.765313, 2.17687", \
            "0.0603031, 0.0702325, 0.0950368, 0.15584399999999998, 0.309388, 0.7653099999999999, 2.17687" \
          );
        }
        cell_fall (olf_delay_7x7_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00146744, 0.00430675, 0.0126398, 0.0370963, 0.108873, 0.319529" \
          );
          values ( \
            "0.893338, 0.915388, 0.966726, 1.0726099999999998, 1.2581300000000002, 1.5532000000000001, 2.1453699999999998", \
            "0.898852, 0.92091, 0.972293, 1.0781800000000001, 1.2637, 1.55875, 2.1509099999999997", \
            "0.91146, 0.9334779999999999, 0.9848579999999999, 1.09075, 1.27627, 1.5713199999999998, 2.16348", \
            "0.9402039999999999, 0.962254, 1.01364, 1.11952, 1.30503, 1.60008, 2.19224", \
            "1.00459, 1.02664, 1.07802, 1.18388, 1.36939, 1.6644400000000001, 2.2566100000000002", \
            "1.11808, 1.14013, 1.1915, 1.2973599999999998, 1.48285, 1.7779, 2.37007", \
            "1.29185, 1.31392, 1.36531, 1.47119, 1.65667, 1.95171, 2.5439000000000003" \
          );
        }
        fall_transition (olf_delay_7x7_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00146744, 0.00430675, 0.0126398, 0.0370963, 0.108873, 0.319529" \
          );
          values ( \
            "0.128131, 0.14233400000000002, 0.176132, 0.243941, 0.341802, 0.540154, 1.1591900000000002", \
            "0.12813999999999998, 0.142339, 0.176133, 0.243939, 0.34180900000000003, 0.5401330000000001, 1.15918", \
            "0.12811699999999998, 0.142341, 0.176141, 0.243951, 0.341814, 0.540136, 1.15918", \
            "0.128128, 0.142329, 0.176144, 0.243947, 0.341808, 0.540139, 1.15918", \
            "0.128137, 0.14233600000000002, 0.176137, 0.24393700000000001, 0.34181, 0.540138, 1.15918", \
            "0.128145, 0.142344, 0.176125, 0.243947, 0.34181900000000004, 0.540132, 1.15918", \
            "0.128336, 0.142535, 0.17629599999999998, 0.244043, 0.341883, 0.540175, 1.1591900000000002" \
          );
        }
      }
    }
    pin ("SET_B") {
      rise_capacitance : 0.00378475;
      fall_capacitance : 0.00383953;
    }
  }
}
