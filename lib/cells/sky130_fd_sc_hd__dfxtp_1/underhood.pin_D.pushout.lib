library (olflopwindow_underhood_pin_D_pushout) {
  lu_table_template (olf_constraint_8x6_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.18, 0.3, 0.5, 0.75, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    comment : "netlist extracted, sha256 934a28e7c3a24bec; priming pulse 1510 ps and quiet time 4530 ps, sized from the relaxed t_CQ of 501.1 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_8x6_1) {
          index_1 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.18, 0.3, 0.5, 0.75, 1.5" \
          );
          values ( \
            "0.134244, 0.199278, 0.238582, 0.294856, 0.352058, 0.479803", \
            "0.110881, 0.175824, 0.215396, 0.271816, 0.329233, 0.457135", \
            "0.071898, 0.13743, 0.176167, 0.230298, 0.285448, 0.408928", \
            "0.046648, 0.112434, 0.15067, 0.203312, 0.256378, 0.374994", \
            "0.017344, 0.082793, 0.120609, 0.172226, 0.223596, 0.337239", \
            "-0.009774, 0.055041, 0.092492, 0.143556, 0.193906, 0.304117", \
            "-0.031312, 0.032852, 0.069997, 0.120747, 0.170545, 0.278536", \
            "-0.064637, -0.001592, 0.035, 0.085311, 0.134546, 0.239771" \
          );
        }
        fall_constraint (olf_constraint_8x6_1) {
          index_1 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.18, 0.3, 0.5, 0.75, 1.5" \
          );
          values ( \
            "0.199964, 0.279692, 0.338491, 0.434987, 0.549383, 0.84576", \
            "0.175002, 0.254738, 0.31358, 0.410554, 0.525728, 0.823274", \
            "0.12512, 0.204954, 0.264176, 0.361456, 0.475831, 0.771317", \
            "0.08393, 0.163173, 0.222065, 0.318724, 0.432005, 0.725334", \
            "0.028043, 0.107199, 0.165668, 0.261126, 0.372719, 0.663725", \
            "-0.028231, 0.05165, 0.109586, 0.203842, 0.31407, 0.602864", \
            "-0.075824, 0.005009, 0.062766, 0.156189, 0.265275, 0.552417", \
            "-0.153724, -0.07193, -0.01407, 0.078472, 0.186118, 0.470316" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_8x6_1) {
          index_1 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.18, 0.3, 0.5, 0.75, 1.5" \
          );
          values ( \
            "-0.067747, -0.132632, -0.16964, -0.218431, -0.266825, -0.36795", \
            "-0.049896, -0.114821, -0.151633, -0.200002, -0.247987, -0.348804", \
            "-0.019331, -0.084962, -0.121293, -0.16842, -0.21502, -0.313938", \
            "0.001785, -0.063426, -0.099694, -0.146485, -0.192442, -0.2899", \
            "0.028024, -0.036352, -0.072512, -0.119278, -0.164835, -0.261054", \
            "0.052886, -0.010562, -0.046557, -0.093477, -0.138878, -0.234298", \
            "0.072479, 0.00979, -0.026015, -0.073111, -0.11851, -0.213494", \
            "0.101924, 0.040413, 0.005011, -0.04234, -0.087896, -0.182576" \
          );
        }
        fall_constraint (olf_constraint_8x6_1) {
          index_1 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.18, 0.3, 0.5, 0.75, 1.5" \
          );
          values ( \
            "-0.052485, -0.1325, -0.190169, -0.281072, -0.381043, -0.620119", \
            "-0.034106, -0.113301, -0.170897, -0.261943, -0.362383, -0.603333", \
            "0.004714, -0.073126, -0.129888, -0.22084, -0.32255, -0.568926", \
            "0.041502, -0.037555, -0.093904, -0.184127, -0.286094, -0.535706", \
            "0.092929, 0.01186, -0.044418, -0.134128, -0.236317, -0.488132", \
            "0.144968, 0.062631, 0.005954, -0.083459, -0.185663, -0.438897", \
            "0.188312, 0.105673, 0.048607, -0.040797, -0.143002, -0.396822", \
            "0.258519, 0.176307, 0.118944, 0.029518, -0.072758, -0.327237" \
          );
        }
      }
    }
  }
}
