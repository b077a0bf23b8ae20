library (olflopwindow_underhood_pin_D_pushout) {
  lu_table_template (olf_constraint_8x5_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.1, 0.3, 0.75, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    comment : "netlist extracted, sha256 09a131673ed4776e; priming pulse 2380 ps and quiet time 7140 ps, sized from the relaxed t_CQ of 791.1 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_8x5_1) {
          index_1 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.1, 0.3, 0.75, 1.5" \
          );
          values ( \
            "0.137661, 0.173926, 0.242794, 0.359444, 0.491529", \
            "0.114634, 0.15092, 0.22003, 0.337161, 0.46952", \
            "0.075466, 0.112544, 0.181342, 0.294512, 0.423007", \
            "0.049962, 0.087256, 0.156082, 0.266087, 0.390215", \
            "0.020317, 0.057385, 0.126016, 0.233704, 0.353266", \
            "-0.00697, 0.029702, 0.097924, 0.204496, 0.320948", \
            "-0.02852, 0.007746, 0.075502, 0.181618, 0.296172", \
            "-0.061599, -0.025943, 0.040832, 0.146623, 0.259034" \
          );
        }
        fall_constraint (olf_constraint_8x5_1) {
          index_1 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.1, 0.3, 0.75, 1.5" \
          );
          values ( \
            "0.191098, 0.23174, 0.329027, 0.541119, 0.839258", \
            "0.16644, 0.207097, 0.304528, 0.5177, 0.816614", \
            "0.120116, 0.16045, 0.258273, 0.47015, 0.765937", \
            "0.080857, 0.120817, 0.21782, 0.427569, 0.720843", \
            "0.026991, 0.067039, 0.163146, 0.36958, 0.660062", \
            "-0.027434, 0.013255, 0.108673, 0.3121, 0.599969", \
            "-0.073423, -0.032126, 0.063182, 0.264275, 0.550216", \
            "-0.148861, -0.106983, -0.011491, 0.186655, 0.469319" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_8x5_1) {
          index_1 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.1, 0.3, 0.75, 1.5" \
          );
          values ( \
            "-0.081134, -0.117406, -0.185151, -0.288894, -0.400521", \
            "-0.062062, -0.098508, -0.166349, -0.269563, -0.380702", \
            "-0.030884, -0.068269, -0.135793, -0.236124, -0.344476", \
            "-0.009195, -0.046355, -0.113845, -0.213095, -0.319558", \
            "0.017951, -0.018706, -0.085927, -0.184748, -0.289522", \
            "0.043866, 0.007779, -0.058989, -0.15793, -0.26161", \
            "0.064481, 0.028835, -0.037401, -0.136675, -0.239796", \
            "0.0959, 0.060961, -0.004261, -0.10423, -0.206992" \
          );
        }
        fall_constraint (olf_constraint_8x5_1) {
          index_1 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.1, 0.3, 0.75, 1.5" \
          );
          values ( \
            "-0.047269, -0.087571, -0.18298, -0.371127, -0.605043", \
            "-0.029021, -0.068469, -0.163332, -0.351866, -0.587248", \
            "0.011983, -0.027548, -0.120557, -0.309868, -0.5504", \
            "0.050579, 0.009659, -0.082806, -0.271367, -0.514873", \
            "0.103653, 0.061361, -0.031343, -0.219197, -0.46444", \
            "0.156821, 0.114066, 0.020619, -0.16664, -0.412826", \
            "0.200945, 0.15827, 0.064357, -0.122678, -0.369127", \
            "0.272279, 0.230064, 0.136006, -0.050806, -0.297465" \
          );
        }
      }
    }
  }
}
