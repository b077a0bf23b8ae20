library (olflopwindow_cabin_pin_D_passfail) {
  lu_table_template (olf_constraint_9x6_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.06, 0.18, 0.3, 0.75, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    comment : "netlist extracted, sha256 934a28e7c3a24bec; priming pulse 940 ps and quiet time 2820 ps, sized from the relaxed t_CQ of 310.2 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_9x6_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.75, 1.5" \
          );
          values ( \
            "0.041156, 0.058817, 0.092484, 0.115739, 0.165062, 0.195135", \
            "0.034619, 0.052402, 0.085947, 0.108936, 0.157944, 0.187896", \
            "0.018114, 0.036066, 0.068764, 0.090615, 0.137213, 0.165599", \
            "0.006203, 0.024034, 0.056223, 0.077613, 0.122584, 0.14959", \
            "-0.005302, 0.012214, 0.043943, 0.06497, 0.108802, 0.134815", \
            "-0.016557, 0.000596, 0.031671, 0.05248, 0.095367, 0.120583", \
            "-0.023312, -0.006424, 0.023949, 0.044685, 0.086919, 0.111531", \
            "-0.025219, -0.008742, 0.021219, 0.041934, 0.083756, 0.107859", \
            "-0.020656, -0.004443, 0.024719, 0.045314, 0.086872, 0.110321" \
          );
        }
        fall_constraint (olf_constraint_9x6_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.75, 1.5" \
          );
          values ( \
            "0.098335, 0.119496, 0.175501, 0.231944, 0.415449, 0.648142", \
            "0.091023, 0.112257, 0.168235, 0.224848, 0.407842, 0.640607", \
            "0.069648, 0.090763, 0.146962, 0.203307, 0.385067, 0.616403", \
            "0.048903, 0.069851, 0.125589, 0.181523, 0.36229, 0.593408", \
            "0.02494, 0.046011, 0.101679, 0.156959, 0.33616, 0.567254", \
            "-0.00443, 0.017297, 0.07304, 0.127618, 0.305096, 0.535585", \
            "-0.030862, -0.008576, 0.047627, 0.101938, 0.277628, 0.507608", \
            "-0.049763, -0.027305, 0.029261, 0.083403, 0.258049, 0.487181", \
            "-0.073133, -0.050697, 0.005797, 0.059626, 0.232841, 0.460544" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_9x6_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.75, 1.5" \
          );
          values ( \
            "-0.034331, -0.052123, -0.084836, -0.106612, -0.150945, -0.174148", \
            "-0.027972, -0.045783, -0.078272, -0.099824, -0.143931, -0.167002", \
            "-0.011357, -0.029382, -0.061066, -0.081715, -0.124142, -0.146938", \
            "0.000258, -0.017546, -0.04891, -0.069092, -0.11052, -0.132654", \
            "0.011273, -0.006114, -0.037012, -0.057067, -0.097737, -0.119451", \
            "0.021883, 0.004911, -0.025522, -0.045401, -0.085508, -0.106901", \
            "0.027867, 0.011263, -0.018609, -0.038605, -0.078294, -0.099462", \
            "0.029164, 0.012683, -0.016676, -0.036643, -0.076304, -0.097248", \
            "0.023237, 0.00717, -0.021582, -0.041571, -0.081205, -0.102024" \
          );
        }
        fall_constraint (olf_constraint_9x6_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.75, 1.5" \
          );
          values ( \
            "-0.075497, -0.096627, -0.152737, -0.208617, -0.384872, -0.605059", \
            "-0.068086, -0.089335, -0.145466, -0.201417, -0.377694, -0.597708", \
            "-0.046117, -0.067003, -0.123013, -0.178599, -0.354607, -0.575466", \
            "-0.024805, -0.045763, -0.101215, -0.156192, -0.331157, -0.552717", \
            "-0.000024, -0.021442, -0.07677, -0.131237, -0.304723, -0.526401", \
            "0.030539, 0.008272, -0.047611, -0.101567, -0.273621, -0.494741", \
            "0.057289, 0.034659, -0.021876, -0.07566, -0.24633, -0.467084", \
            "0.076007, 0.053305, -0.003349, -0.05701, -0.22707, -0.447021", \
            "0.098507, 0.076023, 0.019783, -0.033418, -0.202336, -0.421434" \
          );
        }
      }
    }
  }
}
