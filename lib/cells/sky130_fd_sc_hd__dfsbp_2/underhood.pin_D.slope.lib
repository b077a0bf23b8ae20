library (olflopwindow_underhood_pin_D_slope) {
  lu_table_template (olf_constraint_10x10_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfsbp_2") {
    comment : "netlist extracted, sha256 0cb77fb7a612716f; priming pulse 3600 ps and quiet time 10800 ps, sized from the relaxed t_CQ of 1197.6 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_10x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.128896, 0.136482, 0.148184, 0.161954, 0.185353, 0.217334, 0.258457, 0.299462, 0.33333, 0.387576", \
            "0.120043, 0.127987, 0.139357, 0.153017, 0.176795, 0.208632, 0.249897, 0.290906, 0.324959, 0.379411", \
            "0.108549, 0.116472, 0.127648, 0.14126, 0.164935, 0.196669, 0.237744, 0.279005, 0.31312, 0.367258", \
            "0.096344, 0.104291, 0.115114, 0.129248, 0.153044, 0.184298, 0.224992, 0.265457, 0.299113, 0.352544", \
            "0.077842, 0.085767, 0.09726, 0.111306, 0.135223, 0.165951, 0.205641, 0.244904, 0.277286, 0.328961", \
            "0.057731, 0.065708, 0.077232, 0.091281, 0.115518, 0.14609, 0.185371, 0.223486, 0.254587, 0.30387", \
            "0.034545, 0.042494, 0.053911, 0.06789, 0.092123, 0.122618, 0.161818, 0.199026, 0.229138, 0.276254", \
            "0.013372, 0.021274, 0.032567, 0.046401, 0.070483, 0.100888, 0.140294, 0.177255, 0.206404, 0.252044", \
            "-0.002923, 0.004907, 0.016031, 0.029726, 0.05362, 0.083899, 0.123518, 0.160182, 0.189286, 0.23383", \
            "-0.027564, -0.019834, -0.008896, 0.004548, 0.028054, 0.058, 0.097807, 0.134039, 0.162687, 0.205746" \
          );
        }
        fall_constraint (olf_constraint_10x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.144743, 0.15283, 0.166106, 0.184087, 0.21994, 0.272236, 0.352403, 0.441327, 0.517622, 0.649427", \
            "0.133481, 0.141566, 0.15477, 0.172788, 0.208763, 0.261308, 0.342091, 0.431555, 0.50829, 0.640591", \
            "0.118717, 0.126774, 0.139973, 0.15803, 0.194155, 0.247182, 0.328021, 0.41726, 0.494152, 0.626992", \
            "0.103147, 0.111173, 0.12441, 0.14262, 0.179012, 0.232, 0.312008, 0.400416, 0.476902, 0.609437", \
            "0.077583, 0.08551, 0.09852, 0.116419, 0.152295, 0.204587, 0.28319, 0.370169, 0.4456, 0.576797", \
            "0.041003, 0.049002, 0.062044, 0.079779, 0.115075, 0.166198, 0.242991, 0.328324, 0.403018, 0.532814", \
            "-0.010373, -0.002251, 0.010892, 0.028499, 0.063107, 0.112907, 0.187771, 0.271743, 0.345181, 0.473503", \
            "-0.062747, -0.054549, -0.041376, -0.02386, 0.010512, 0.059379, 0.132559, 0.214995, 0.287531, 0.414632", \
            "-0.107111, -0.098948, -0.085802, -0.068376, -0.034045, 0.014372, 0.086508, 0.167846, 0.239617, 0.365616", \
            "-0.179844, -0.171938, -0.158979, -0.141583, -0.107377, -0.059546, 0.01129, 0.091037, 0.161778, 0.286068" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_10x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.045088, -0.052818, -0.063996, -0.077586, -0.101675, -0.13047, -0.167848, -0.204758, -0.234914, -0.28199", \
            "-0.037113, -0.044923, -0.056074, -0.069682, -0.093755, -0.122594, -0.159978, -0.196795, -0.226917, -0.274173", \
            "-0.027561, -0.035508, -0.046716, -0.060352, -0.084264, -0.112857, -0.149818, -0.186181, -0.215861, -0.262421", \
            "-0.015859, -0.023885, -0.035405, -0.0493, -0.073215, -0.101789, -0.138322, -0.174095, -0.203321, -0.249184", \
            "0.002307, -0.005569, -0.017119, -0.031181, -0.05525, -0.084073, -0.120263, -0.155335, -0.183762, -0.228387", \
            "0.022802, 0.014902, 0.003473, -0.010536, -0.034626, -0.063804, -0.099855, -0.134437, -0.162334, -0.205734", \
            "0.048196, 0.040397, 0.029139, 0.015287, -0.008618, -0.038027, -0.074376, -0.108676, -0.136035, -0.178346", \
            "0.072423, 0.064613, 0.053584, 0.039959, 0.016299, -0.013061, -0.049817, -0.084067, -0.111172, -0.152684", \
            "0.091457, 0.083849, 0.072941, 0.059519, 0.036149, 0.006823, -0.030225, -0.06445, -0.091428, -0.132601", \
            "0.120697, 0.113048, 0.102425, 0.089303, 0.066364, 0.037387, -0.00009, -0.034546, -0.061309, -0.102079" \
          );
        }
        fall_constraint (olf_constraint_10x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.034724, 0.027242, 0.01736, 0.003183, -0.029085, -0.076216, -0.143535, -0.216186, -0.281116, -0.400363", \
            "0.042808, 0.035282, 0.024931, 0.010873, -0.020755, -0.067755, -0.135087, -0.207672, -0.272656, -0.39197", \
            "0.055481, 0.047944, 0.036864, 0.022357, -0.008847, -0.055315, -0.122722, -0.195212, -0.260291, -0.378994", \
            "0.072372, 0.064953, 0.052936, 0.03783, 0.006697, -0.039145, -0.106325, -0.179161, -0.2444, -0.364227", \
            "0.105037, 0.096947, 0.084423, 0.068415, 0.036759, -0.009045, -0.075676, -0.148086, -0.213109, -0.332302", \
            "0.146563, 0.138317, 0.126052, 0.109964, 0.077874, 0.032258, -0.033763, -0.105283, -0.169522, -0.286826", \
            "0.201495, 0.193158, 0.181147, 0.165225, 0.133085, 0.087542, 0.021794, -0.048765, -0.112312, -0.227818", \
            "0.25564, 0.247237, 0.235315, 0.219517, 0.187536, 0.142212, 0.076258, 0.006169, -0.056794, -0.171055", \
            "0.300345, 0.291812, 0.279847, 0.264089, 0.232346, 0.187317, 0.121286, 0.051592, -0.011034, -0.124986", \
            "0.372027, 0.363562, 0.351297, 0.335272, 0.303786, 0.259444, 0.193585, 0.124357, 0.0615, -0.051381" \
          );
        }
      }
    }
  }
}
