/*
 Library stqa_slow_1p08V_125C: cell stqa_tspc_dff_1, characterised in ngspice by char/characterise.py.
 Corner slow: models cornerMOSlv.lib section mos_ss, 1.08 V, 125.0 C.
 Netlist: build/pex/stqa_tspc_dff_1.spice (content sha256 d591dd31b3d4c3d9..., char/spice.py netlist_digest),
   made by: make pex (build/pex/stqa_tspc_dff_1.spice)
   its first line: * stqa_tspc_dff_1: Magic extraction (extract style ngspice(), capacitance and coupling,
 Source tree: git 7afafa6f1cca; command: char/characterise.py --netlist build/pex/stqa_tspc_dff_1.spice --netlist-made-by make pex (build/pex/stqa_tspc_dff_1.spice) --gds build/cells/stqa_tspc_dff_1.gds --jobs 2 --work build/char/work --json build/char/results.json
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
 Generated 2026-12-17 23:13 UTC. Do not edit by hand: `make char` rewrites it.
*/
library (stqa_slow_1p08V_125C) {
  comment : "stqa characterisation (ngspice)";
  date : "2026-12-17 23:13 UTC";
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
  lu_table_template (stqa_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.001, 0.039, 0.108");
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
      max_capacitance : 0.100402;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (stqa_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.0986127, 0.27307, 0.571355", \
            "0.163833, 0.338563, 0.637257", \
            "0.267819, 0.45168, 0.750772" \
          );
        }
        rise_transition (stqa_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.0305338, 0.260058, 0.686001", \
            "0.0323578, 0.260383, 0.686265", \
            "0.0527322, 0.264294, 0.68739" \
          );
        }
        cell_fall (stqa_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.174429, 0.326661, 0.581232", \
            "0.242779, 0.394973, 0.649609", \
            "0.356629, 0.509061, 0.763795" \
          );
        }
        fall_transition (stqa_delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.0285128, 0.209796, 0.548903", \
            "0.0288032, 0.209852, 0.548912", \
            "0.0298673, 0.210153, 0.54929" \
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
