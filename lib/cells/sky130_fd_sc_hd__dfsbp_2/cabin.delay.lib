library (olflopwindow_cabin_delay) {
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
    comment : "netlist extracted, sha256 0cb77fb7a612716f; priming pulse 2220 ps and quiet time 6660 ps, sized from the relaxed t_CQ of 737.0 ps";
    pin ("CLK") {
      rise_capacitance : 0.00203681;
      fall_capacitance : 0.0020373;
    }
    pin ("D") {
      rise_capacitance : 0.00247844;
      fall_capacitance : 0.00247674;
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
            "0.709335, 0.7168669999999999, 0.7334729999999999, 0.76843, 0.85933, 1.12443, 1.90031", \
            "0.714236, 0.7217870000000001, 0.738381, 0.7733329999999999, 0.864235, 1.12934, 1.9052200000000001", \
            "0.725278, 0.73281, 0.7494160000000001, 0.784372, 0.8752730000000001, 1.1403800000000002, 1.91625", \
            "0.7500610000000001, 0.757563, 0.7741939999999999, 0.809132, 0.9000349999999999, 1.16514, 1.94102", \
            "0.7942039999999999, 0.801728, 0.81835, 0.85329, 0.944195, 1.2093, 1.98517", \
            "0.854756, 0.862249, 0.878874, 0.9138200000000001, 1.00472, 1.26983, 2.0457", \
            "0.924107, 0.93164, 0.9482659999999999, 0.9832150000000001, 1.07412, 1.33922, 2.1151" \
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
            "0.0361903, 0.0405557, 0.0516109, 0.08635, 0.208527, 0.5838920000000001, 1.68801", \
            "0.0362691, 0.040678, 0.051567999999999996, 0.0863419, 0.20852199999999999, 0.58389, 1.68801", \
            "0.0361901, 0.0405559, 0.0516108, 0.08635, 0.208527, 0.5838920000000001, 1.68801", \
            "0.03635819999999999, 0.040711, 0.0515995, 0.0862956, 0.20853899999999997, 0.5838880000000001, 1.68801", \
            "0.0363562, 0.040737999999999996, 0.051523400000000004, 0.0863005, 0.20853200000000002, 0.5838880000000001, 1.68801", \
            "0.036325899999999994, 0.0406604, 0.051625, 0.086306, 0.20853899999999997, 0.5838920000000001, 1.68801", \
            "0.0363702, 0.040758499999999996, 0.0515617, 0.08632129999999999, 0.208534, 0.5838880000000001, 1.68802" \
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
            "0.42144, 0.425919, 0.43597699999999995, 0.456664, 0.501647, 0.618464, 0.956095", \
            "0.42621499999999996, 0.43067, 0.440742, 0.461452, 0.50643, 0.623248, 0.960902", \
            "0.43715699999999996, 0.44162599999999996, 0.45169, 0.472377, 0.517358, 0.6341749999999999, 0.971877", \
            "0.46210700000000005, 0.466569, 0.476637, 0.49734500000000004, 0.542337, 0.6591520000000001, 0.9969560000000001", \
            "0.507375, 0.511813, 0.521884, 0.542594, 0.5875710000000001, 0.704389, 1.0423699999999998", \
            "0.568761, 0.5732050000000001, 0.583274, 0.60399, 0.648974, 0.765791, 1.10399", \
            "0.637946, 0.64242, 0.652485, 0.673172, 0.7181559999999999, 0.834973, 1.17329" \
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
            "0.020355, 0.0231082, 0.0292932, 0.0453347, 0.0919319, 0.238538, 0.6823319999999999", \
            "0.0205116, 0.0230175, 0.0293853, 0.0452991, 0.09191970000000001, 0.238547, 0.682335", \
            "0.0203903, 0.0230652, 0.0293204, 0.045332700000000004, 0.09192929999999999, 0.23854, 0.6823319999999999", \
            "0.0206451, 0.0231128, 0.0292772, 0.0452435, 0.0919053, 0.23854599999999998, 0.682335", \
            "0.0204915, 0.0230142, 0.029381499999999998, 0.0453049, 0.0919194, 0.23854599999999998, 0.682334", \
            "0.0205617, 0.0230348, 0.029390899999999998, 0.0452545, 0.0919174, 0.23855, 0.682334", \
            "0.020387, 0.0230864, 0.0293198, 0.0453398, 0.091934, 0.238541, 0.682329" \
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
            "0.329541, 0.338237, 0.35880399999999996, 0.404571, 0.509545, 0.7782619999999999, 1.55429", \
            "0.33432100000000003, 0.34302499999999997, 0.363588, 0.409354, 0.5143289999999999, 0.783045, 1.55907", \
            "0.34525, 0.353948, 0.374514, 0.420282, 0.525257, 0.7939729999999999, 1.57", \
            "0.37024, 0.378935, 0.3995, 0.445261, 0.550235, 0.818952, 1.59497", \
            "0.41545800000000005, 0.424163, 0.444727, 0.49049400000000004, 0.59547, 0.86419, 1.64021", \
            "0.47684899999999997, 0.485559, 0.506123, 0.5518909999999999, 0.65687, 0.9255979999999999, 1.7016099999999998", \
            "0.545971, 0.5546810000000001, 0.575271, 0.621062, 0.7260570000000001, 0.994797, 1.77081" \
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
            "0.0367472, 0.0433325, 0.0605154, 0.10483100000000001, 0.22517199999999998, 0.5883379999999999, 1.6904100000000002", \
            "0.036656100000000004, 0.0434012, 0.06049, 0.10481399999999999, 0.225184, 0.588337, 1.69042", \
            "0.036740699999999994, 0.0433547, 0.060515099999999995, 0.10482999999999999, 0.225176, 0.5883379999999999, 1.6904100000000002", \
            "0.0367968, 0.0432797, 0.060425, 0.10478799999999999, 0.225179, 0.5883339999999999, 1.69042", \
            "0.0366716, 0.0434011, 0.060496299999999996, 0.104818, 0.225184, 0.588337, 1.69042", \
            "0.036763599999999994, 0.0434002, 0.0604364, 0.104798, 0.225192, 0.5883379999999999, 1.69042", \
            "0.0368272, 0.0434371, 0.0605938, 0.10489100000000001, 0.22520500000000002, 0.5883400000000001, 1.69042" \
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
            "0.53467, 0.5489919999999999, 0.582468, 0.651223, 0.770732, 0.961, 1.34548", \
            "0.539569, 0.5538930000000001, 0.587372, 0.656123, 0.775627, 0.9659, 1.3503900000000002", \
            "0.550613, 0.564935, 0.598408, 0.6671609999999999, 0.78667, 0.9769410000000001, 1.3614300000000001", \
            "0.575375, 0.589699, 0.6231599999999999, 0.691896, 0.8113980000000001, 1.00168, 1.3861700000000001", \
            "0.6195259999999999, 0.6338469999999999, 0.667311, 0.736034, 0.855524, 1.0458, 1.4303", \
            "0.6800660000000001, 0.6943830000000001, 0.727835, 0.796554, 0.91603, 1.1063, 1.49081", \
            "0.749293, 0.763626, 0.7971180000000001, 0.8658859999999999, 0.985413, 1.17575, 1.56032" \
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
            "0.0832796, 0.09261109999999999, 0.114866, 0.15865100000000001, 0.220601, 0.346922, 0.741717", \
            "0.0832993, 0.09261119999999999, 0.114884, 0.158645, 0.22059800000000002, 0.34692700000000004, 0.741716", \
            "0.08327970000000001, 0.09261119999999999, 0.114866, 0.15865100000000001, 0.220601, 0.34692500000000004, 0.741718", \
            "0.083288, 0.0925951, 0.114885, 0.15863999999999998, 0.220585, 0.346932, 0.741725", \
            "0.0833004, 0.0926086, 0.11489, 0.158635, 0.220586, 0.346939, 0.741724", \
            "0.0832815, 0.09258150000000001, 0.114878, 0.158649, 0.220605, 0.346939, 0.7417290000000001", \
            "0.0834242, 0.0927366, 0.11503100000000001, 0.158791, 0.220765, 0.34708, 0.741788" \
          );
        }
      }
    }
    pin ("SET_B") {
      rise_capacitance : 0.0038686799999999998;
      fall_capacitance : 0.00397499;
    }
  }
}
