library (olflopwindow_underhood_pin_D_slope) {
  lu_table_template (olf_constraint_10x9_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    comment : "netlist extracted, sha256 934a28e7c3a24bec; priming pulse 1510 ps and quiet time 4530 ps, sized from the relaxed t_CQ of 501.1 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_10x9_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.142617, 0.150851, 0.178508, 0.207365, 0.246787, 0.30218, 0.358324, 0.405806, 0.482634", \
            "0.133765, 0.141987, 0.169637, 0.198484, 0.238085, 0.293577, 0.349971, 0.397562, 0.474769", \
            "0.121667, 0.129861, 0.157507, 0.186274, 0.226021, 0.28141, 0.337973, 0.385576, 0.462546", \
            "0.109225, 0.117489, 0.145195, 0.174012, 0.213281, 0.267999, 0.323821, 0.370896, 0.446961", \
            "0.089995, 0.098425, 0.126449, 0.155127, 0.193793, 0.247269, 0.301428, 0.347068, 0.421347", \
            "0.067959, 0.076317, 0.104549, 0.13351, 0.171632, 0.224002, 0.276547, 0.32075, 0.392871", \
            "0.042375, 0.05072, 0.078768, 0.107716, 0.145538, 0.197314, 0.248472, 0.291287, 0.360821", \
            "0.019364, 0.027645, 0.055423, 0.084185, 0.121768, 0.173108, 0.223665, 0.265483, 0.333248", \
            "0.001384, 0.009736, 0.037241, 0.06582, 0.103122, 0.154311, 0.204136, 0.245374, 0.312163", \
            "-0.025602, -0.017457, 0.009626, 0.037587, 0.074558, 0.125152, 0.17444, 0.214418, 0.278811" \
          );
        }
        fall_constraint (olf_constraint_10x9_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.21548, 0.223591, 0.256146, 0.294885, 0.353727, 0.450325, 0.564939, 0.672858, 0.862572", \
            "0.205504, 0.213841, 0.246366, 0.285118, 0.343924, 0.440648, 0.555756, 0.664042, 0.854058", \
            "0.191067, 0.199265, 0.231793, 0.270568, 0.329449, 0.426497, 0.542077, 0.650566, 0.841045", \
            "0.173478, 0.181605, 0.214146, 0.252951, 0.311929, 0.409444, 0.524965, 0.633275, 0.823738", \
            "0.142831, 0.150921, 0.183384, 0.222331, 0.281501, 0.378981, 0.493757, 0.601099, 0.790601", \
            "0.102606, 0.110735, 0.142897, 0.181551, 0.240445, 0.337397, 0.451012, 0.557424, 0.745756", \
            "0.047617, 0.055593, 0.087769, 0.12628, 0.184953, 0.280744, 0.392793, 0.498119, 0.685274", \
            "-0.007703, 0.000533, 0.033092, 0.071629, 0.129662, 0.223816, 0.334809, 0.439301, 0.625452", \
            "-0.054479, -0.046073, -0.013054, 0.02572, 0.083388, 0.176985, 0.286582, 0.390208, 0.57564", \
            "-0.131563, -0.123103, -0.08936, -0.050288, 0.007414, 0.099948, 0.208132, 0.310507, 0.494202" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_10x9_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.056375, -0.064647, -0.091972, -0.120824, -0.157669, -0.205644, -0.253416, -0.292537, -0.353418", \
            "-0.048377, -0.056494, -0.084145, -0.11313, -0.149743, -0.197847, -0.24554, -0.284379, -0.345449", \
            "-0.038448, -0.046657, -0.074363, -0.103234, -0.139575, -0.187216, -0.234521, -0.27316, -0.334136", \
            "-0.026574, -0.034795, -0.062827, -0.091585, -0.127646, -0.174743, -0.22152, -0.259824, -0.320486", \
            "-0.007156, -0.015529, -0.043659, -0.072401, -0.108291, -0.154728, -0.200669, -0.238358, -0.298246", \
            "0.014703, 0.006371, -0.021493, -0.050084, -0.085983, -0.132047, -0.177322, -0.214428, -0.273373", \
            "0.041807, 0.033557, 0.006167, -0.0221, -0.057924, -0.103947, -0.14885, -0.185525, -0.243647", \
            "0.067504, 0.05932, 0.032437, 0.004572, -0.03108, -0.077303, -0.122007, -0.158463, -0.216062", \
            "0.087525, 0.079549, 0.053025, 0.02552, -0.009958, -0.056364, -0.100978, -0.137307, -0.194621", \
            "0.11807, 0.109991, 0.084064, 0.057092, 0.021994, -0.024742, -0.069571, -0.105782, -0.162825" \
          );
        }
        fall_constraint (olf_constraint_10x9_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.047584, -0.055704, -0.088307, -0.127901, -0.188414, -0.284812, -0.395284, -0.494288, -0.669663", \
            "-0.038019, -0.046316, -0.079356, -0.119302, -0.179834, -0.276321, -0.3869, -0.485669, -0.66102", \
            "-0.024414, -0.032734, -0.066804, -0.106801, -0.16745, -0.264001, -0.374723, -0.473613, -0.648911", \
            "-0.011004, -0.0188, -0.051173, -0.09117, -0.151698, -0.248323, -0.359115, -0.45798, -0.633022", \
            "0.015118, 0.007435, -0.024042, -0.062954, -0.122237, -0.218499, -0.328927, -0.427579, -0.602218", \
            "0.052994, 0.044936, 0.013452, -0.025053, -0.083555, -0.177585, -0.287096, -0.385166, -0.559093", \
            "0.10711, 0.098566, 0.06555, 0.026957, -0.030342, -0.123066, -0.231126, -0.328085, -0.500797", \
            "0.162135, 0.153412, 0.119021, 0.080035, 0.023151, -0.068692, -0.175443, -0.271744, -0.443372", \
            "0.207846, 0.199235, 0.164534, 0.125163, 0.067768, -0.023154, -0.129112, -0.224671, -0.395075", \
            "0.281372, 0.272562, 0.238382, 0.199083, 0.141477, 0.051198, -0.053661, -0.148387, -0.317227" \
          );
        }
      }
    }
  }
}
