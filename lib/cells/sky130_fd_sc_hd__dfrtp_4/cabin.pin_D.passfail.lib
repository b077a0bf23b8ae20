library (olflopwindow_cabin_pin_D_passfail) {
  lu_table_template (olf_constraint_9x7_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.06, 0.18, 0.3, 0.5, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    comment : "netlist extracted, sha256 09a131673ed4776e; priming pulse 1460 ps and quiet time 4380 ps, sized from the relaxed t_CQ of 484.6 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 1.0, 1.5" \
          );
          values ( \
            "0.046428, 0.064339, 0.099068, 0.123985, 0.153527, 0.1956, 0.215079", \
            "0.039636, 0.057523, 0.092323, 0.11707, 0.146345, 0.188346, 0.207849", \
            "0.022475, 0.040725, 0.074871, 0.098335, 0.126084, 0.165987, 0.184595", \
            "0.010157, 0.028238, 0.061972, 0.084927, 0.111829, 0.150135, 0.167653", \
            "-0.00191, 0.016003, 0.049132, 0.071869, 0.098165, 0.135481, 0.152247", \
            "-0.013884, 0.003569, 0.036189, 0.058805, 0.08469, 0.121012, 0.137466", \
            "-0.021358, -0.004316, 0.02765, 0.050241, 0.075956, 0.111722, 0.127863", \
            "-0.024082, -0.007258, 0.024151, 0.046817, 0.072411, 0.107862, 0.123737", \
            "-0.020738, -0.004227, 0.026336, 0.048787, 0.074505, 0.109615, 0.125193" \
          );
        }
        fall_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 1.0, 1.5" \
          );
          values ( \
            "0.095991, 0.117002, 0.172856, 0.229236, 0.316803, 0.496621, 0.644314", \
            "0.088898, 0.109932, 0.16581, 0.222261, 0.309756, 0.489111, 0.636681", \
            "0.068054, 0.088824, 0.144727, 0.201107, 0.287754, 0.466359, 0.613373", \
            "0.047934, 0.068537, 0.123982, 0.179611, 0.265459, 0.443458, 0.5904", \
            "0.024783, 0.04551, 0.100593, 0.15552, 0.240133, 0.417236, 0.564153", \
            "-0.003524, 0.01781, 0.072823, 0.126854, 0.210232, 0.386051, 0.532557", \
            "-0.028768, -0.006972, 0.048454, 0.101977, 0.184216, 0.358752, 0.504846", \
            "-0.046732, -0.024764, 0.030883, 0.084238, 0.165726, 0.339172, 0.484758", \
            "-0.068664, -0.046767, 0.008711, 0.061656, 0.14218, 0.314195, 0.458867" \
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
            "0.01, 0.06, 0.18, 0.3, 0.5, 1.0, 1.5" \
          );
          values ( \
            "-0.040582, -0.058494, -0.092686, -0.116379, -0.143973, -0.182165, -0.19842", \
            "-0.033942, -0.051875, -0.08609, -0.109563, -0.136936, -0.174909, -0.191137", \
            "-0.01715, -0.035348, -0.06881, -0.091239, -0.117472, -0.153916, -0.169489", \
            "-0.005234, -0.02326, -0.056404, -0.078468, -0.103948, -0.139349, -0.154363", \
            "0.006308, -0.011449, -0.04418, -0.066072, -0.091139, -0.125787, -0.140435", \
            "0.017568, 0.000273, -0.031899, -0.053861, -0.078659, -0.112603, -0.127081", \
            "0.024391, 0.007362, -0.024105, -0.046188, -0.070914, -0.104444, -0.118704", \
            "0.026495, 0.009733, -0.021224, -0.043331, -0.068129, -0.101439, -0.115528", \
            "0.022157, 0.005806, -0.024448, -0.046435, -0.071344, -0.104698, -0.118646" \
          );
        }
        fall_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 1.0, 1.5" \
          );
          values ( \
            "-0.060899, -0.081842, -0.137722, -0.192633, -0.275107, -0.440768, -0.575643", \
            "-0.053587, -0.074503, -0.130405, -0.185339, -0.267835, -0.433564, -0.568604", \
            "-0.031649, -0.052154, -0.107499, -0.162069, -0.244297, -0.410388, -0.546227", \
            "-0.010243, -0.030917, -0.085655, -0.139424, -0.220995, -0.386769, -0.522921", \
            "0.014694, -0.006583, -0.061294, -0.114456, -0.195177, -0.360051, -0.496368", \
            "0.044882, 0.022805, -0.032364, -0.085015, -0.164838, -0.32886, -0.465004", \
            "0.070767, 0.048424, -0.007106, -0.059488, -0.138704, -0.301777, -0.437699", \
            "0.088517, 0.066247, 0.010839, -0.041274, -0.120076, -0.282539, -0.41819", \
            "0.109548, 0.087641, 0.032839, -0.01857, -0.09654, -0.258201, -0.393456" \
          );
        }
      }
    }
  }
}
