/*
 Library stqa_slow_1p08V_125C: cell stqa_tspc_dff_1, characterised in ngspice by char/characterise.py.
 Corner slow: models cornerMOSlv.lib section mos_ss, 1.08 V, 125.0 C.
 Netlist: build/pex/stqa_tspc_dff_1.spice (content sha256 d591dd31b3d4c3d9..., char/spice.py netlist_digest),
   made by: make pex (build/pex/stqa_tspc_dff_1.spice)
   its first line: * stqa_tspc_dff_1: Magic extraction (extract style ngspice(), capacitance and coupling,
 Source tree: git dbb327324aa0; command: char/characterise.py --netlist build/pex/stqa_tspc_dff_1.spice --netlist-made-by make pex (build/pex/stqa_tspc_dff_1.spice) --gds build/cells/stqa_tspc_dff_1.gds --jobs 2 --work build/char/work --out-dir build/views/lib --json build/char/results.json
 Area: prBoundary of build/cells/stqa_tspc_dff_1.gds.
 Waveforms (spec/spec.yaml): ideal-source linear ramps, full ramp = slew x 1.6666667; delays 50 %, slews 20-80 %.
 Setup/hold: bisection on the D-to-CLK offset, 12 iterations after the bracket ends, load 0.001 pF;
   pass = Q reaches the captured value with CLK->Q at most 1.10 x the reference delay,
   no later 50 % crossing, final value within 10 % of the rail; value = smallest passing offset.
 TSPC is dynamic: the timing data are for a running clock; see char/README.md, 'Dynamic operation'.
 Limits: max_transition of CLK and of D = the largest slew their tables cover; Q's min_capacitance =
   the smallest table load; Q's max_capacitance = the largest load, at most the tables' last, at
   which Q's worst 20-80 % transition stays within the inputs' max_transition (char/README.md).
 Leakage (leakage_power, cell_leakage_power = mean of the 8 states): static power of the
   stopped cell once its floating nodes have settled: the state's inputs held for 3000 us after it is set,
   power of the supply and both input sources averaged over the last 500 us (char/README.md, 'Leakage').
   Q lost with the clock stopped (Q 10 % of VDD away from its value): !CLK&!D&Q at 14.66 us; !CLK&D&Q at 14.68 us; CLK&!D&Q at 3.353 us; CLK&D&!Q at 17.42 us.
   A state that loses Q keeps its name; its value is the settled power with its inputs held.
 Generated 2026-12-17 23:37 UTC. Do not edit by hand: `make views` rewrites it.
*/
library (stqa_slow_1p08V_125C) {
  comment : "stqa characterisation (ngspice)";
  date : "2026-12-17 23:37 UTC";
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
            "0.0986127, 0.121148, 0.167912, 0.205069, 0.27307, 0.384788, 0.571355", \
            "0.112768, 0.135366, 0.182173, 0.219371, 0.287424, 0.399184, 0.58578", \
            "0.132652, 0.155183, 0.20195, 0.239179, 0.307305, 0.419149, 0.605815", \
            "0.163833, 0.186392, 0.233137, 0.270378, 0.338563, 0.450498, 0.637257", \
            "0.210553, 0.234764, 0.282663, 0.320006, 0.388098, 0.500011, 0.686812", \
            "0.267819, 0.296163, 0.345649, 0.383201, 0.45168, 0.564218, 0.750772" \
          );
        }
        rise_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0305338, 0.0536378, 0.113075, 0.164202, 0.260058, 0.419232, 0.686001", \
            "0.0308428, 0.0539658, 0.113312, 0.164387, 0.260202, 0.41936, 0.686125", \
            "0.0311193, 0.0542643, 0.113507, 0.16453, 0.260306, 0.419449, 0.686212", \
            "0.0323578, 0.0549389, 0.113768, 0.164678, 0.260383, 0.419505, 0.686265", \
            "0.0389899, 0.0598242, 0.116432, 0.166306, 0.260993, 0.419572, 0.686277", \
            "0.0527322, 0.070754, 0.122194, 0.170548, 0.264294, 0.421801, 0.68739" \
          );
        }
        cell_fall (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.174429, 0.195157, 0.23628, 0.268343, 0.326661, 0.422138, 0.581232", \
            "0.19126, 0.211999, 0.253136, 0.285198, 0.34352, 0.439016, 0.598147", \
            "0.212366, 0.233099, 0.274227, 0.306283, 0.364597, 0.460098, 0.619249", \
            "0.242779, 0.263493, 0.304621, 0.336674, 0.394973, 0.49046, 0.649609", \
            "0.290467, 0.311349, 0.352593, 0.384668, 0.442964, 0.538432, 0.697568", \
            "0.356629, 0.377528, 0.418764, 0.450822, 0.509061, 0.604603, 0.763795" \
          );
        }
        fall_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0285128, 0.0468997, 0.093555, 0.133848, 0.209796, 0.336395, 0.548903", \
            "0.028623, 0.0469993, 0.0936196, 0.133893, 0.20982, 0.336404, 0.548907", \
            "0.0287161, 0.047077, 0.0936708, 0.133928, 0.209839, 0.336412, 0.548909", \
            "0.0288032, 0.0471527, 0.0937102, 0.133954, 0.209852, 0.336417, 0.548912", \
            "0.029324, 0.0476011, 0.0939404, 0.134096, 0.20992, 0.336445, 0.548923", \
            "0.0298673, 0.0479696, 0.0941475, 0.134221, 0.210153, 0.336762, 0.54929" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.6408;
      capacitance : 0.00639895;
      rise_capacitance : 0.00641516;
      rise_capacitance_range (0.00606973, 0.00641516);
      fall_capacitance : 0.00638274;
      fall_capacitance_range (0.00533851, 0.00638274);
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 0.6408;
      capacitance : 0.00389792;
      rise_capacitance : 0.0038854;
      rise_capacitance_range (0.00343074, 0.0038854);
      fall_capacitance : 0.00391045;
      fall_capacitance_range (0.00289914, 0.00391045);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.0513022, 0.122786, 0.226562", \
            "0.0263196, 0.0984375, 0.19621", \
            "0.0218906, 0.117327, 0.215479" \
          );
        }
        fall_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "-0.0592026, -0.111775, -0.166091", \
            "-0.109033, -0.15375, -0.20524", \
            "-0.165212, -0.202226, -0.25811" \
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
            "0.0100488, -0.0328008, -0.0756401", \
            "0.0626084, 0.00946289, -0.0405176", \
            "0.132433, 0.0638135, -0.01475" \
          );
        }
        fall_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.0919614, 0.14539, 0.244472", \
            "0.149399, 0.196143, 0.288806", \
            "0.245643, 0.273383, 0.360442" \
          );
        }
      }
    }
  }
}
