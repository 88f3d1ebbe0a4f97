/*
 Stand-in Liberty of the divider cells for the independent bench's tests, written by
 tests/cases/char/div_liberty.py (char/spice.py runs of the schematic netlists, corner
 typ). Not a library view.
*/
library (stqa_div_case_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (stqa_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.0186, 0.174, 0.6408");
  }
  lu_table_template (stqa_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
    index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
  }
  cell (stqa_tspc_div2_1) {
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "IQN";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (stqa_delay) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.06441, 0.07408, 0.09200, 0.10502, 0.12774, 0.16407, 0.22408", \
            "0.07761, 0.08731, 0.10522, 0.11822, 0.14094, 0.17730, 0.23735", \
            "0.09649, 0.10612, 0.12394, 0.13692, 0.15962, 0.19599, 0.25608", \
            "0.12188, 0.13230, 0.15073, 0.16380, 0.18648, 0.22279, 0.28286", \
            "0.15438, 0.16676, 0.18695, 0.20049, 0.22352, 0.26006, 0.32020", \
            "0.18696, 0.20231, 0.22703, 0.24211, 0.26595, 0.30232, 0.36209" \
          );
        }
        cell_fall (stqa_delay) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.10168, 0.10955, 0.12326, 0.13271, 0.14845, 0.17257, 0.21169", \
            "0.11650, 0.12439, 0.13811, 0.14757, 0.16331, 0.18745, 0.22661", \
            "0.13339, 0.14127, 0.15500, 0.16447, 0.18021, 0.20437, 0.24354", \
            "0.15305, 0.16102, 0.17483, 0.18433, 0.20010, 0.22427, 0.26345", \
            "0.17766, 0.18557, 0.19930, 0.20876, 0.22450, 0.24863, 0.28777", \
            "0.20889, 0.21690, 0.23067, 0.24015, 0.25592, 0.28005, 0.31914" \
          );
        }
        rise_transition (stqa_delay) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.01751, 0.02536, 0.04392, 0.05971, 0.08974, 0.14047, 0.22644", \
            "0.01762, 0.02549, 0.04407, 0.05986, 0.08985, 0.14055, 0.22650", \
            "0.01792, 0.02577, 0.04427, 0.06001, 0.08994, 0.14060, 0.22653", \
            "0.02171, 0.02888, 0.04617, 0.06130, 0.09059, 0.14081, 0.22657", \
            "0.02917, 0.03624, 0.05166, 0.06561, 0.09373, 0.14284, 0.22764", \
            "0.04207, 0.05012, 0.06447, 0.07613, 0.10061, 0.14669, 0.22992" \
          );
        }
        fall_transition (stqa_delay) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.01512, 0.02024, 0.03181, 0.04118, 0.05860, 0.08809, 0.13877", \
            "0.01521, 0.02032, 0.03187, 0.04122, 0.05863, 0.08812, 0.13882", \
            "0.01527, 0.02038, 0.03191, 0.04125, 0.05866, 0.08815, 0.13885", \
            "0.01547, 0.02063, 0.03211, 0.04141, 0.05877, 0.08823, 0.13891", \
            "0.01549, 0.02059, 0.03208, 0.04139, 0.05877, 0.08829, 0.13913", \
            "0.01616, 0.02116, 0.03246, 0.04170, 0.05900, 0.08838, 0.13898" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
    }
  }
  cell (stqa_div2_1) {
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "IQN";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (stqa_delay) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.14281, 0.16360, 0.20079, 0.22695, 0.27245, 0.34473, 0.46428", \
            "0.15659, 0.17739, 0.21457, 0.24073, 0.28623, 0.35851, 0.47806", \
            "0.17718, 0.19797, 0.23516, 0.26131, 0.30681, 0.37908, 0.49863", \
            "0.20665, 0.22746, 0.26465, 0.29079, 0.33628, 0.40861, 0.52810", \
            "0.25042, 0.27123, 0.30841, 0.33455, 0.38003, 0.45230, 0.57184", \
            "0.31148, 0.33229, 0.36947, 0.39561, 0.44103, 0.51330, 0.63285" \
          );
        }
        cell_fall (stqa_delay) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.14530, 0.16816, 0.20467, 0.22836, 0.26728, 0.32660, 0.42255", \
            "0.15904, 0.18189, 0.21840, 0.24209, 0.28101, 0.34033, 0.43628", \
            "0.17929, 0.20214, 0.23865, 0.26234, 0.30127, 0.36060, 0.45655", \
            "0.20863, 0.23144, 0.26794, 0.29164, 0.33059, 0.38997, 0.48590", \
            "0.25370, 0.27646, 0.31297, 0.33670, 0.37569, 0.43507, 0.53106", \
            "0.31868, 0.34138, 0.37787, 0.40165, 0.44073, 0.50020, 0.59626" \
          );
        }
        rise_transition (stqa_delay) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.02814, 0.04580, 0.08371, 0.11483, 0.17369, 0.27410, 0.44511", \
            "0.02813, 0.04580, 0.08371, 0.11483, 0.17369, 0.27410, 0.44511", \
            "0.02813, 0.04579, 0.08370, 0.11483, 0.17369, 0.27410, 0.44511", \
            "0.02813, 0.04579, 0.08370, 0.11483, 0.17370, 0.27412, 0.44511", \
            "0.02811, 0.04577, 0.08368, 0.11481, 0.17369, 0.27410, 0.44511", \
            "0.02836, 0.04593, 0.08373, 0.11488, 0.17372, 0.27413, 0.44511" \
          );
        }
        fall_transition (stqa_delay) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.03243, 0.04831, 0.07672, 0.09897, 0.14113, 0.21319, 0.33783", \
            "0.03244, 0.04832, 0.07672, 0.09897, 0.14113, 0.21319, 0.33783", \
            "0.03245, 0.04834, 0.07674, 0.09898, 0.14113, 0.21319, 0.33783", \
            "0.03243, 0.04836, 0.07677, 0.09900, 0.14114, 0.21321, 0.33783", \
            "0.03257, 0.04853, 0.07692, 0.09911, 0.14120, 0.21322, 0.33784", \
            "0.03330, 0.04904, 0.07731, 0.09950, 0.14147, 0.21343, 0.33795" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (stqa_delay) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.20670, 0.23769, 0.28000, 0.30455, 0.34395, 0.40354, 0.49956", \
            "0.22037, 0.25138, 0.29368, 0.31824, 0.35764, 0.41723, 0.51326", \
            "0.24095, 0.27195, 0.31425, 0.33880, 0.37821, 0.43780, 0.53383", \
            "0.27521, 0.30621, 0.34848, 0.37303, 0.41241, 0.47201, 0.56806", \
            "0.34190, 0.37291, 0.41520, 0.43974, 0.47915, 0.53877, 0.63484", \
            "0.45584, 0.48881, 0.53197, 0.55662, 0.59603, 0.65559, 0.75160" \
          );
        }
        fall_transition (stqa_delay) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.05362, 0.06950, 0.08915, 0.10688, 0.14546, 0.21559, 0.33926", \
            "0.05366, 0.06953, 0.08917, 0.10690, 0.14547, 0.21559, 0.33926", \
            "0.05369, 0.06956, 0.08921, 0.10693, 0.14549, 0.21560, 0.33926", \
            "0.05376, 0.06963, 0.08930, 0.10700, 0.14561, 0.21566, 0.33928", \
            "0.05426, 0.07015, 0.08974, 0.10732, 0.14570, 0.21569, 0.33929", \
            "0.06263, 0.07683, 0.09323, 0.10955, 0.14686, 0.21622, 0.33945" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (stqa_constraint) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.00195, -0.06641, -0.17676", \
            "0.04492, -0.02246, -0.12891", \
            "0.16797, 0.08301, -0.03613" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (stqa_constraint) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.02930, 0.09375, 0.19922", \
            "-0.01270, 0.04980, 0.15332", \
            "-0.07422, -0.01465, 0.08301" \
          );
        }
      }
    }
  }
}
