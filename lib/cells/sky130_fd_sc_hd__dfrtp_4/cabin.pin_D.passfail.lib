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
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    comment : "netlist extracted, sha256 09a131673ed4776e; priming pulse 1460 ps and quiet time 4380 ps, sized from the relaxed t_CQ of 484.6 ps";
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
            "0.046428, 0.064339, 0.099068, 0.123985, 0.178558, 0.2151", \
            "0.039636, 0.057523, 0.092323, 0.11707, 0.17128, 0.207846", \
            "0.022475, 0.040725, 0.074871, 0.098335, 0.14976, 0.184604", \
            "0.010157, 0.028238, 0.061972, 0.084927, 0.134599, 0.167628", \
            "-0.00191, 0.016003, 0.049132, 0.071869, 0.120354, 0.152244", \
            "-0.013884, 0.003569, 0.036189, 0.058805, 0.106346, 0.137388", \
            "-0.021358, -0.004316, 0.02765, 0.050241, 0.097322, 0.127858", \
            "-0.024082, -0.007258, 0.024151, 0.046817, 0.093631, 0.123806", \
            "-0.020738, -0.004227, 0.026336, 0.048787, 0.095577, 0.125195" \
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
            "0.095991, 0.117002, 0.172856, 0.229236, 0.412272, 0.644309", \
            "0.088898, 0.109932, 0.16581, 0.222261, 0.404932, 0.6367", \
            "0.068054, 0.088824, 0.144727, 0.201107, 0.382543, 0.613318", \
            "0.047934, 0.068537, 0.123982, 0.179611, 0.35986, 0.590369", \
            "0.024783, 0.04551, 0.100593, 0.15552, 0.333891, 0.564133", \
            "-0.003524, 0.01781, 0.072823, 0.126854, 0.303222, 0.532568", \
            "-0.028768, -0.006972, 0.048454, 0.101977, 0.276305, 0.504852", \
            "-0.046732, -0.024764, 0.030883, 0.084238, 0.257183, 0.484737", \
            "-0.068664, -0.046767, 0.008711, 0.061656, 0.232843, 0.458871" \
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
            "-0.040631, -0.05848, -0.092704, -0.116397, -0.166865, -0.198433", \
            "-0.033959, -0.051879, -0.086026, -0.109547, -0.159747, -0.191191", \
            "-0.017069, -0.035349, -0.06884, -0.091269, -0.139367, -0.169526", \
            "-0.005246, -0.023258, -0.056432, -0.078447, -0.125259, -0.154374", \
            "0.006296, -0.011448, -0.044208, -0.0661, -0.111965, -0.140425", \
            "0.017556, 0.000176, -0.031928, -0.053842, -0.0991, -0.127", \
            "0.024379, 0.007362, -0.024185, -0.046172, -0.091064, -0.118647", \
            "0.026483, 0.009733, -0.021306, -0.043266, -0.08828, -0.115546", \
            "0.022243, 0.005808, -0.024431, -0.046464, -0.091599, -0.118645" \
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
            "-0.060899, -0.081842, -0.137722, -0.192633, -0.363227, -0.575732", \
            "-0.053587, -0.074503, -0.130405, -0.185339, -0.356051, -0.568625", \
            "-0.031649, -0.052154, -0.107499, -0.162069, -0.332562, -0.546225", \
            "-0.010243, -0.030917, -0.085655, -0.139424, -0.308969, -0.522897", \
            "0.014694, -0.006682, -0.061297, -0.114458, -0.282474, -0.496373", \
            "0.044882, 0.022803, -0.032366, -0.085017, -0.2516, -0.464986", \
            "0.070725, 0.048429, -0.007102, -0.059484, -0.224827, -0.437701", \
            "0.088506, 0.066333, 0.010877, -0.041285, -0.205921, -0.418185", \
            "0.109569, 0.087662, 0.03291, -0.018547, -0.181896, -0.393453" \
          );
        }
      }
    }
  }
}
