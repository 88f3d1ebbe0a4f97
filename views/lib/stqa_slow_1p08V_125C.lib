/*
 Library stqa_slow_1p08V_125C: cell stqa_tspc_dff_1, characterised in ngspice by char/characterise.py.
 Corner slow: models cornerMOSlv.lib section mos_ss, 1.08 V, 125.0 C.
 Netlist: build/pex/stqa_tspc_dff_1.spice (content sha256 10228145d6680e11..., char/spice.py netlist_digest),
   made by: make pex (build/pex/stqa_tspc_dff_1.spice)
   its first line: * stqa_tspc_dff_1: Magic extraction (extract style ngspice(), capacitance and coupling,
 Source tree: git 800e6e3f63f8+uncommitted-changes; command: char/characterise.py --cells stqa_tspc_dff_1 stqa_tspc_div2_1 stqa_div2_1 --netlist build/pex/{cell}.spice --netlist-made-by make pex (build/pex/{cell}.spice) --gds build/cells/{cell}.gds --jobs 7 --toggle-report reports/toggle.md --work build/char/work --out-dir build/views/lib --json build/char/results.json
 Area: prBoundary of build/cells/stqa_tspc_dff_1.gds.
 Waveforms (spec/spec.yaml): ideal-source linear ramps, full ramp = slew x 1.6666667; delays 50 %, slews 20-80 %.
 Setup/hold: bisection on the D-to-CLK offset, 12 iterations after the bracket ends, load 0.001 pF;
   pass = Q reaches the captured value with CLK->Q at most 1.10 x the reference delay,
   no later 50 % crossing, final value within 10 % of the rail; value = smallest passing offset.
 TSPC is dynamic: the timing data are for a running clock; see char/README.md, 'Dynamic operation'.
 Clock limits (CLK min_period, min_pulse_width_high/low): reports/toggle.md (made at commit f38db1bfb465), its dff_as_div2 row at this corner's process and temperature, min_period = 1 / the highest rate, pulse widths = the input's phases there.
 Limits: max_transition of each input = the largest slew its tables cover; Q's min_capacitance =
   the smallest table load; Q's max_capacitance = the largest load, at most the tables' last, at
   which Q's worst 20-80 % transition stays within the inputs' max_transition (char/README.md).
 Leakage (leakage_power, cell_leakage_power = mean of the 8 states): static power of the
   stopped cell once it has settled: the state's inputs held for 3000 us after it is set,
   power of the supply and the input sources averaged over the last 500 us (char/README.md, 'Leakage').
   Q lost with the clock stopped (Q 10 % of VDD away from its value): !CLK&!D&Q at 14.67 us; !CLK&D&Q at 14.68 us; CLK&!D&Q at 3.303 us; CLK&D&!Q at 17.42 us.
   A state that loses Q keeps its name; its value is the settled power with its inputs held.
 Generated 2026-12-18 12:05 UTC. Do not edit by hand: `make views` rewrites it.
*/
library (stqa_slow_1p08V_125C) {
  comment : "stqa characterisation (ngspice)";
  date : "2026-12-18 12:05 UTC";
  revision : "1";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_max_transition : 0.6408;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (stqa_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : stqa_slow_1p08V_125C;
  lu_table_template (stqa_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.0186, 0.174, 0.6408");
  }
  lu_table_template (stqa_delay_6x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
    index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
  }
  lu_table_template (stqa_delay_5x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
    index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
  }
  cell (stqa_tspc_dff_1) {
    area : 18.144;
    cell_footprint : "tspc_dff";
    cell_leakage_power : 2485.74;
    leakage_power () {
      value : 3001.39;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 3001.4;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 3406.38;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 3406.39;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 1084.16;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 1084.16;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 2451.05;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 2451.04;
      when : "CLK&D&Q";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.100422;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0985916, 0.121125, 0.167886, 0.205041, 0.273042, 0.38476, 0.571327", \
            "0.112743, 0.135339, 0.182142, 0.21934, 0.287392, 0.399152, 0.585748", \
            "0.132628, 0.155156, 0.201922, 0.23915, 0.307276, 0.419119, 0.605785", \
            "0.163814, 0.186372, 0.233115, 0.270355, 0.33854, 0.450474, 0.637233", \
            "0.210531, 0.234743, 0.282642, 0.319985, 0.388077, 0.499989, 0.68679", \
            "0.267802, 0.296146, 0.345632, 0.383185, 0.451664, 0.564201, 0.750755" \
          );
        }
        rise_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0305288, 0.0536332, 0.113071, 0.1642, 0.260056, 0.41923, 0.685999", \
            "0.0308386, 0.0539616, 0.113308, 0.164384, 0.2602, 0.419358, 0.686123", \
            "0.0311167, 0.0542609, 0.113504, 0.164528, 0.260305, 0.419448, 0.686211", \
            "0.0323605, 0.0549388, 0.113766, 0.164677, 0.260382, 0.419504, 0.686264", \
            "0.0389926, 0.0598257, 0.116433, 0.166306, 0.260993, 0.419572, 0.686277", \
            "0.0527355, 0.0707565, 0.122195, 0.170548, 0.264295, 0.421801, 0.68739" \
          );
        }
        cell_fall (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.176629, 0.197382, 0.238542, 0.270625, 0.328967, 0.424471, 0.583595", \
            "0.193855, 0.214626, 0.255811, 0.287898, 0.346249, 0.44178, 0.600948", \
            "0.215019, 0.235787, 0.276969, 0.309052, 0.3674, 0.462937, 0.62213", \
            "0.245096, 0.265847, 0.307026, 0.339104, 0.397435, 0.492957, 0.652145", \
            "0.292176, 0.313083, 0.354363, 0.386457, 0.444777, 0.54027, 0.699435", \
            "0.35748, 0.378403, 0.419661, 0.451728, 0.509977, 0.60553, 0.76473" \
          );
        }
        fall_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0285727, 0.0469533, 0.0935858, 0.13387, 0.209807, 0.3364, 0.548904", \
            "0.028697, 0.0470627, 0.0936582, 0.133921, 0.209835, 0.336411, 0.548909", \
            "0.0288008, 0.047153, 0.0937161, 0.13396, 0.209856, 0.336419, 0.548912", \
            "0.0288925, 0.0472294, 0.0937567, 0.133987, 0.20987, 0.336425, 0.548914", \
            "0.029425, 0.0476635, 0.0939754, 0.13412, 0.209932, 0.336451, 0.548925", \
            "0.0299352, 0.0480195, 0.094184, 0.134247, 0.21017, 0.336769, 0.549291" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.6408;
      capacitance : 0.00627611;
      rise_capacitance : 0.00629251;
      rise_capacitance_range (0.00594544, 0.00629251);
      fall_capacitance : 0.00625971;
      fall_capacitance_range (0.00521415, 0.00625971);
      min_period : 0.283874;
      min_pulse_width_high : 0.141937;
      min_pulse_width_low : 0.141937;
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 0.6408;
      capacitance : 0.00395992;
      rise_capacitance : 0.00394741;
      rise_capacitance_range (0.0034806, 0.00394741);
      fall_capacitance : 0.00397243;
      fall_capacitance_range (0.00297659, 0.00397243);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.0540928, 0.12503, 0.22744", \
            "0.0308064, 0.101875, 0.198723", \
            "0.0341885, 0.127376, 0.221019" \
          );
        }
        fall_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "-0.0601328, -0.113021, -0.166969", \
            "-0.110528, -0.155625, -0.206748", \
            "-0.168726, -0.206245, -0.26088" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.00840234, -0.0336025, -0.0764209", \
            "0.0598022, 0.00708984, -0.042332", \
            "0.125406, 0.0565557, -0.0192549" \
          );
        }
        fall_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.091687, 0.144989, 0.24174", \
            "0.149399, 0.195879, 0.286991", \
            "0.246034, 0.272929, 0.358512" \
          );
        }
      }
    }
  }
  /*
   Library stqa_slow_1p08V_125C: cell stqa_tspc_div2_1, characterised in ngspice by char/characterise.py.
   Corner slow: models cornerMOSlv.lib section mos_ss, 1.08 V, 125.0 C.
   Netlist: build/pex/stqa_tspc_div2_1.spice (content sha256 8fd0faf2361b27a7..., char/spice.py netlist_digest),
     made by: make pex (build/pex/stqa_tspc_div2_1.spice)
     its first line: * stqa_tspc_div2_1: Magic extraction (extract style ngspice(), capacitance and coupling,
   Source tree: git 800e6e3f63f8+uncommitted-changes; command: char/characterise.py --cells stqa_tspc_dff_1 stqa_tspc_div2_1 stqa_div2_1 --netlist build/pex/{cell}.spice --netlist-made-by make pex (build/pex/{cell}.spice) --gds build/cells/{cell}.gds --jobs 7 --toggle-report reports/toggle.md --work build/char/work --out-dir build/views/lib --json build/char/results.json
   Area: prBoundary of build/cells/stqa_tspc_div2_1.gds.
   Waveforms (spec/spec.yaml): ideal-source linear ramps, full ramp = slew x 1.6666667; delays 50 %, slews 20-80 %.
   CLK->Q: Q toggles at every rising CLK edge; the bench clocks the cell to a known state first, and
     cell_rise/rise_transition are from the edge where Q goes 0 -> 1, cell_fall/fall_transition from the one where it goes 1 -> 0.
   No reset: the power-up state is not known; the benches read Q's state from the waveform.
   TSPC is dynamic: the timing data are for a running clock; see char/README.md, 'Dividers'.
   Clock limits (CLK min_period, min_pulse_width_high/low): reports/toggle.md (made at commit f38db1bfb465), its div2 row at this corner's process and temperature, min_period = 1 / the highest rate, pulse widths = the input's phases there.
   Limits: max_transition of each input = the largest slew its tables cover; Q's min_capacitance =
     the smallest table load; Q's max_capacitance = the largest load, at most the tables' last, at
     which Q's worst 20-80 % transition stays within the inputs' max_transition (char/README.md).
   Leakage (leakage_power, cell_leakage_power = mean of the 4 states): static power of the
     stopped cell once it has settled: the state's inputs held for 3000 us after it is set,
     power of the supply and the input sources averaged over the last 500 us (char/README.md, 'Leakage').
     Q lost with the clock stopped (Q 10 % of VDD away from its value): !CLK&Q at 20.85 us; CLK&!Q at 67.51 us.
     A state that loses Q keeps its name; its value is the settled power with its inputs held.
   Generated 2026-12-18 12:07 UTC. Do not edit by hand: `make views` rewrites it.
  */
  cell (stqa_tspc_div2_1) {
    area : 19.9584;
    cell_footprint : "tspc_div2";
    cell_leakage_power : 3.49505e+06;
    leakage_power () {
      value : 6795.97;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 6796.02;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 6.9833e+06;
      when : "CLK&!Q";
    }
    leakage_power () {
      value : 6.9833e+06;
      when : "CLK&Q";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "IQN";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.0989312;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (stqa_delay_5x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.131554, 0.148079, 0.178607, 0.200252, 0.237173, 0.294993, 0.389472", \
            "0.145693, 0.162325, 0.192977, 0.214672, 0.251653, 0.309534, 0.404059", \
            "0.165796, 0.1825, 0.213205, 0.234907, 0.271896, 0.329804, 0.424379", \
            "0.198198, 0.214849, 0.245465, 0.267127, 0.30408, 0.361986, 0.456608", \
            "0.256352, 0.273898, 0.305121, 0.326846, 0.363777, 0.421615, 0.516205" \
          );
        }
        rise_transition (stqa_delay_5x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0367528, 0.0492533, 0.0780272, 0.102062, 0.147563, 0.224739, 0.356447", \
            "0.0370499, 0.0495962, 0.0784062, 0.102435, 0.147898, 0.225008, 0.356656", \
            "0.0372775, 0.0498673, 0.0787254, 0.102755, 0.148182, 0.225233, 0.356824", \
            "0.0374463, 0.0501029, 0.0789869, 0.102998, 0.148372, 0.225358, 0.356902", \
            "0.0430289, 0.0544953, 0.0815264, 0.104678, 0.149225, 0.225687, 0.356957" \
          );
        }
        cell_fall (stqa_delay_5x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.19179, 0.205014, 0.22863, 0.244874, 0.271936, 0.312791, 0.3781", \
            "0.210059, 0.223307, 0.246982, 0.263267, 0.290346, 0.331205, 0.39658", \
            "0.232476, 0.245742, 0.269448, 0.285751, 0.312838, 0.353699, 0.419109", \
            "0.263935, 0.2772, 0.300893, 0.3172, 0.344279, 0.385131, 0.450546", \
            "0.31246, 0.325765, 0.349472, 0.365782, 0.392867, 0.433714, 0.499117" \
          );
        }
        fall_transition (stqa_delay_5x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0299623, 0.038348, 0.0573728, 0.0729666, 0.10155, 0.14963, 0.232354", \
            "0.0301267, 0.0385114, 0.0575224, 0.0730581, 0.101583, 0.149647, 0.2324", \
            "0.0302745, 0.0386593, 0.0576557, 0.0731542, 0.101636, 0.149688, 0.232457", \
            "0.0304014, 0.0387865, 0.0577704, 0.073238, 0.10169, 0.149729, 0.232504", \
            "0.0308166, 0.0391272, 0.058006, 0.0734199, 0.101812, 0.149806, 0.232555" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.3294;
      capacitance : 0.00632271;
      rise_capacitance : 0.00577452;
      rise_capacitance_range (0.00576862, 0.00577452);
      fall_capacitance : 0.0068709;
      fall_capacitance_range (0.00462158, 0.0068709);
      min_period : 0.338296;
      min_pulse_width_high : 0.169148;
      min_pulse_width_low : 0.169148;
    }
  }
  /*
   Library stqa_slow_1p08V_125C: cell stqa_div2_1, characterised in ngspice by char/characterise.py.
   Corner slow: models cornerMOSlv.lib section mos_ss, 1.08 V, 125.0 C.
   Netlist: build/pex/stqa_div2_1.spice (content sha256 11bf23d9234d651d..., char/spice.py netlist_digest),
     made by: make pex (build/pex/stqa_div2_1.spice)
     its first line: * stqa_div2_1: Magic extraction (extract style ngspice(), capacitance and coupling,
   Source tree: git 800e6e3f63f8+uncommitted-changes; command: char/characterise.py --cells stqa_tspc_dff_1 stqa_tspc_div2_1 stqa_div2_1 --netlist build/pex/{cell}.spice --netlist-made-by make pex (build/pex/{cell}.spice) --gds build/cells/{cell}.gds --jobs 7 --toggle-report reports/toggle.md --work build/char/work --out-dir build/views/lib --json build/char/results.json
   Area: prBoundary of build/cells/stqa_div2_1.gds.
   Waveforms (spec/spec.yaml): ideal-source linear ramps, full ramp = slew x 1.6666667; delays 50 %, slews 20-80 %.
   CLK->Q: Q toggles at every rising CLK edge; the bench clocks the cell to a known state first, and
     cell_rise/rise_transition are from the edge where Q goes 0 -> 1, cell_fall/fall_transition from the one where it goes 1 -> 0.
   RESET_B->Q (clear, Q falls): measured with CLK low and with CLK high; each table point is the greater of the two.
   Recovery/removal of RESET_B's rising edge to CLK: bisection on the offset, 12 iterations after the bracket ends, load 0.001 pF;
     recovery pass = the edge toggles Q (0 -> 1) with CLK->Q at most 1.10 x the reference delay, no later crossing;
     removal pass = Q stays 0 through the edge (no 50 % crossing, final value within 10 % of 0); value = smallest passing offset.
   Clock limits (CLK min_period, min_pulse_width_high/low): reports/toggle.md (made at commit f38db1bfb465), its div2 row at this corner's process and temperature, min_period = 1 / the highest rate, pulse widths = the input's phases there.
   Limits: max_transition of each input = the largest slew its tables cover; Q's min_capacitance =
     the smallest table load; Q's max_capacitance = the largest load, at most the tables' last, at
     which Q's worst 20-80 % transition stays within the inputs' max_transition (char/README.md).
   Leakage (leakage_power, cell_leakage_power = mean of the 6 states): static power of the
     stopped cell once it has settled: the state's inputs held for 3000 us after it is set,
     power of the supply and the input sources averaged over the last 500 us (char/README.md, 'Leakage').
     Q lost with the clock stopped (Q 10 % of VDD away from its value): none.
     A state that loses Q keeps its name; its value is the settled power with its inputs held.
   Generated 2026-12-18 12:08 UTC. Do not edit by hand: `make views` rewrites it.
  */
  cell (stqa_div2_1) {
    area : 38.1024;
    cell_footprint : "div2_reset";
    cell_leakage_power : 1579.45;
    leakage_power () {
      value : 1845.47;
      when : "!CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 1583.33;
      when : "!CLK&RESET_B&Q";
    }
    leakage_power () {
      value : 1602.27;
      when : "CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 1808.81;
      when : "CLK&RESET_B&Q";
    }
    leakage_power () {
      value : 1156.19;
      when : "!CLK&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1480.63;
      when : "CLK&!RESET_B&!Q";
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "IQN";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.100629;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.309028, 0.345527, 0.410216, 0.452912, 0.521527, 0.63065, 0.816941", \
            "0.323629, 0.359869, 0.42429, 0.466908, 0.535479, 0.64459, 0.830881", \
            "0.345475, 0.381492, 0.445693, 0.488247, 0.556782, 0.665885, 0.852174", \
            "0.381901, 0.417791, 0.481871, 0.52439, 0.592901, 0.701994, 0.88828", \
            "0.450526, 0.486404, 0.550478, 0.592989, 0.661489, 0.77057, 0.95685", \
            "0.557728, 0.593636, 0.657753, 0.70027, 0.768767, 0.877841, 1.06411" \
          );
        }
        rise_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0558036, 0.0844548, 0.141882, 0.184264, 0.26796, 0.419654, 0.686294", \
            "0.0557644, 0.0844326, 0.141875, 0.184261, 0.267959, 0.419654, 0.686294", \
            "0.0557368, 0.0844133, 0.141869, 0.184255, 0.267958, 0.419654, 0.686294", \
            "0.0557152, 0.0843961, 0.141857, 0.184249, 0.267956, 0.419653, 0.686293", \
            "0.0557036, 0.0843793, 0.141841, 0.184238, 0.267953, 0.419653, 0.686292", \
            "0.0556426, 0.0843217, 0.141808, 0.18422, 0.26795, 0.419655, 0.686293" \
          );
        }
        cell_fall (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.293386, 0.334954, 0.401365, 0.439781, 0.500515, 0.595674, 0.754623", \
            "0.30848, 0.349611, 0.415603, 0.453917, 0.514607, 0.60976, 0.768709", \
            "0.330716, 0.371481, 0.437099, 0.475323, 0.535975, 0.631125, 0.790075", \
            "0.367329, 0.407828, 0.473168, 0.511327, 0.571956, 0.667108, 0.826063", \
            "0.435314, 0.475658, 0.540833, 0.578964, 0.639594, 0.734764, 0.893737", \
            "0.543497, 0.583708, 0.648764, 0.686892, 0.747544, 0.842746, 1.00176" \
          );
        }
        fall_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0644164, 0.0922213, 0.133084, 0.163143, 0.226317, 0.345369, 0.55615", \
            "0.0643658, 0.0921957, 0.133077, 0.16314, 0.226316, 0.345368, 0.55615", \
            "0.0643411, 0.0921862, 0.133081, 0.163144, 0.226319, 0.34537, 0.556151", \
            "0.0643556, 0.0922074, 0.133103, 0.163159, 0.226329, 0.345377, 0.556155", \
            "0.0643622, 0.0922459, 0.133168, 0.163211, 0.226356, 0.345392, 0.556164", \
            "0.0645445, 0.0924277, 0.133336, 0.163338, 0.226413, 0.345411, 0.556173" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.404365, 0.464065, 0.553031, 0.600548, 0.671205, 0.773586, 0.935238", \
            "0.419953, 0.479122, 0.567523, 0.614898, 0.685495, 0.787869, 0.949522", \
            "0.443122, 0.50162, 0.589313, 0.636512, 0.707033, 0.809399, 0.971054", \
            "0.481154, 0.538813, 0.625627, 0.672605, 0.743034, 0.845391, 1.00705", \
            "0.555833, 0.612544, 0.69836, 0.745087, 0.815405, 0.917754, 1.07943", \
            "0.699448, 0.755624, 0.84087, 0.887455, 0.957708, 1.06006, 1.22177" \
          );
        }
        fall_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.106209, 0.138708, 0.177848, 0.20464, 0.26078, 0.369892, 0.569515", \
            "0.106267, 0.138766, 0.177885, 0.204663, 0.260791, 0.369896, 0.569517", \
            "0.10631, 0.138807, 0.177915, 0.204687, 0.260805, 0.369903, 0.569519", \
            "0.10636, 0.138854, 0.177961, 0.204732, 0.260837, 0.369917, 0.569524", \
            "0.106517, 0.139012, 0.17813, 0.204896, 0.26095, 0.369969, 0.569541", \
            "0.107392, 0.139931, 0.178965, 0.205592, 0.261384, 0.370169, 0.569613" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.6408;
      capacitance : 0.00271;
      rise_capacitance : 0.00271037;
      rise_capacitance_range (0.00269992, 0.00271037);
      fall_capacitance : 0.00270963;
      fall_capacitance_range (0.00270272, 0.00270963);
      min_period : 0.716918;
      min_pulse_width_high : 0.358459;
      min_pulse_width_low : 0.358459;
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 0.6408;
      capacitance : 0.00402038;
      rise_capacitance : 0.00396129;
      rise_capacitance_range (0.00332437, 0.00396129);
      fall_capacitance : 0.00407946;
      fall_capacitance_range (0.00331247, 0.00407946);
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.00181641, -0.0762961, -0.262633", \
            "0.057397, -0.021123, -0.207447", \
            "0.192552, 0.111896, -0.0752441" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.0959507, 0.168651, 0.346905", \
            "0.0427712, 0.114063, 0.289665", \
            "-0.0716609, -0.000746583, 0.16909" \
          );
        }
      }
    }
  }
}
