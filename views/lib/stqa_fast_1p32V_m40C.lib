/*
 Library stqa_fast_1p32V_m40C: cell stqa_tspc_dff_1, characterised in ngspice by char/characterise.py.
 Corner fast: models cornerMOSlv.lib section mos_ff, 1.32 V, -40.0 C.
 Netlist: build/pex/stqa_tspc_dff_1.spice (content sha256 10228145d6680e11..., char/spice.py netlist_digest),
   made by: make pex (build/pex/stqa_tspc_dff_1.spice)
   its first line: * stqa_tspc_dff_1: Magic extraction (extract style ngspice(), capacitance and coupling,
 Source tree: git e72700223f89; command: char/characterise.py --cells stqa_tspc_dff_1 stqa_tspc_div2_1 --netlist build/pex/{cell}.spice --netlist-made-by make pex (build/pex/{cell}.spice) --gds build/cells/{cell}.gds --jobs 5 --toggle-report reports/toggle.md --work build/char/work --out-dir build/views/lib --json build/char/results.json
 Area: prBoundary of build/cells/stqa_tspc_dff_1.gds.
 Waveforms (spec/spec.yaml): ideal-source linear ramps, full ramp = slew x 1.6666667; delays 50 %, slews 20-80 %.
 Setup/hold: bisection on the D-to-CLK offset, 12 iterations after the bracket ends, load 0.001 pF;
   pass = Q reaches the captured value with CLK->Q at most 1.10 x the reference delay,
   no later 50 % crossing, final value within 10 % of the rail; value = smallest passing offset.
 TSPC is dynamic: the timing data are for a running clock; see char/README.md, 'Dynamic operation'.
 Clock limits (CLK min_period, min_pulse_width_high/low): reports/toggle.md (made at commit 12b3035bb26a), its dff_as_div2 row at this corner's process and temperature, min_period = 1 / the highest rate, pulse widths = the input's phases there.
 Limits: max_transition of each input = the largest slew its tables cover; Q's min_capacitance =
   the smallest table load; Q's max_capacitance = the largest load, at most the tables' last, at
   which Q's worst 20-80 % transition stays within the inputs' max_transition (char/README.md).
 Leakage (leakage_power, cell_leakage_power = mean of the 8 states): static power of the
   stopped cell once it has settled: the state's inputs held for 3000 us after it is set,
   power of the supply and the input sources averaged over the last 500 us (char/README.md, 'Leakage').
   Q lost with the clock stopped (Q 10 % of VDD away from its value): !CLK&!D&Q at 130.9 us; !CLK&D&Q at 130.9 us; CLK&!D&Q at 51.99 us; CLK&D&!Q at 208.8 us.
   A state that loses Q keeps its name; its value is the settled power with its inputs held.
 Generated 2026-12-18 10:44 UTC. Do not edit by hand: `make views` rewrites it.
*/
library (stqa_fast_1p32V_m40C) {
  comment : "stqa characterisation (ngspice)";
  date : "2026-12-18 10:44 UTC";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (stqa_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : stqa_fast_1p32V_m40C;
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
    cell_leakage_power : 8.02778e+06;
    leakage_power () {
      value : 1.16645e+07;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 1.16648e+07;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 1.16645e+07;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 1.16648e+07;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 438.7;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 438.7;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 8.78146e+06;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 8.78133e+06;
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
      max_capacitance : 0.108;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0452297, 0.054904, 0.0743645, 0.089559, 0.117206, 0.162514, 0.238104", \
            "0.057031, 0.0666289, 0.0860505, 0.101266, 0.128956, 0.174312, 0.249942", \
            "0.0706588, 0.0806745, 0.100308, 0.115523, 0.143216, 0.188598, 0.264263", \
            "0.0841212, 0.0949357, 0.115011, 0.130432, 0.158413, 0.203774, 0.279418", \
            "0.095411, 0.108189, 0.129463, 0.144856, 0.172586, 0.21812, 0.294157", \
            "0.0863358, 0.102441, 0.127977, 0.144227, 0.171864, 0.216803, 0.292253" \
          );
        }
        rise_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0132784, 0.022888, 0.0472781, 0.0683153, 0.107899, 0.173821, 0.284422", \
            "0.0134843, 0.0230872, 0.0474061, 0.0683981, 0.107953, 0.173858, 0.284457", \
            "0.0153798, 0.0245047, 0.0480301, 0.0686977, 0.108039, 0.173876, 0.284462", \
            "0.0186887, 0.0270728, 0.0497175, 0.0701382, 0.10899, 0.174357, 0.28449", \
            "0.0247847, 0.0329735, 0.0529795, 0.0721196, 0.110238, 0.175479, 0.285514", \
            "0.0358371, 0.0452914, 0.0630361, 0.0792224, 0.113802, 0.17676, 0.286383" \
          );
        }
        cell_fall (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0791209, 0.0878027, 0.104618, 0.117526, 0.140861, 0.178966, 0.242419", \
            "0.0902152, 0.098888, 0.115691, 0.12859, 0.151912, 0.190008, 0.253459", \
            "0.102201, 0.110883, 0.127694, 0.140589, 0.163895, 0.201974, 0.265412", \
            "0.115625, 0.124307, 0.141104, 0.154, 0.177359, 0.215446, 0.278868", \
            "0.135731, 0.144474, 0.161314, 0.174206, 0.197483, 0.235498, 0.298898", \
            "0.165018, 0.174019, 0.191053, 0.204005, 0.227329, 0.26536, 0.328706" \
          );
        }
        fall_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0121689, 0.0197629, 0.0388619, 0.0553638, 0.0865664, 0.138737, 0.226466", \
            "0.0122256, 0.0198139, 0.0388958, 0.055389, 0.0865807, 0.138744, 0.226468", \
            "0.0123446, 0.0198883, 0.0389288, 0.0554079, 0.0865889, 0.138746, 0.226469", \
            "0.0123959, 0.0199452, 0.0390015, 0.0555227, 0.0867264, 0.13888, 0.226527", \
            "0.0127235, 0.0202266, 0.0391269, 0.0555341, 0.086644, 0.138806, 0.22658", \
            "0.0137494, 0.0210591, 0.039669, 0.0559446, 0.086913, 0.138897, 0.226508" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.6408;
      capacitance : 0.00683082;
      rise_capacitance : 0.00677539;
      rise_capacitance_range (0.00633837, 0.00677539);
      fall_capacitance : 0.00688626;
      fall_capacitance_range (0.00571144, 0.00688626);
      min_period : 0.12079;
      min_pulse_width_high : 0.060395;
      min_pulse_width_low : 0.060395;
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 0.6408;
      capacitance : 0.00438093;
      rise_capacitance : 0.00437362;
      rise_capacitance_range (0.003836, 0.00437362);
      fall_capacitance : 0.00438824;
      fall_capacitance_range (0.00335086, 0.00438824);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.0243271, 0.0607185, 0.0987522", \
            "0.0278152, 0.0640625, 0.0927075", \
            "0.0675684, 0.124361, 0.133778" \
          );
        }
        fall_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "-0.0279487, -0.0447217, 0.0139849", \
            "-0.0452202, -0.060625, -0.00175147", \
            "-0.0764922, -0.0921909, -0.0497031" \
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
            "-0.000516114, -0.01877, -0.0432385", \
            "0.0217187, -0.00793945, -0.0441465", \
            "0.0406934, -0.0182905, -0.0758877" \
          );
        }
        fall_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.0411948, 0.0754365, 0.0902717", \
            "0.0708264, 0.097793, 0.11235", \
            "0.116427, 0.135031, 0.154505" \
          );
        }
      }
    }
  }
  /*
   Library stqa_fast_1p32V_m40C: cell stqa_tspc_div2_1, characterised in ngspice by char/characterise.py.
   Corner fast: models cornerMOSlv.lib section mos_ff, 1.32 V, -40.0 C.
   Netlist: build/pex/stqa_tspc_div2_1.spice (content sha256 8fd0faf2361b27a7..., char/spice.py netlist_digest),
     made by: make pex (build/pex/stqa_tspc_div2_1.spice)
     its first line: * stqa_tspc_div2_1: Magic extraction (extract style ngspice(), capacitance and coupling,
   Source tree: git 31d507e31690+uncommitted-changes; command: char/characterise.py --cells stqa_tspc_dff_1 stqa_tspc_div2_1 --netlist build/pex/{cell}.spice --netlist-made-by make pex (build/pex/{cell}.spice) --gds build/cells/{cell}.gds --jobs 5 --toggle-report reports/toggle.md --work build/char/work --out-dir build/views/lib --json build/char/results.json
   Area: prBoundary of build/cells/stqa_tspc_div2_1.gds.
   Waveforms (spec/spec.yaml): ideal-source linear ramps, full ramp = slew x 1.6666667; delays 50 %, slews 20-80 %.
   CLK->Q: Q toggles at every rising CLK edge; the bench clocks the cell to a known state first, and
     cell_rise/rise_transition are from the edge where Q goes 0 -> 1, cell_fall/fall_transition from the one where it goes 1 -> 0.
   No reset: the power-up state is not known; the benches read Q's state from the waveform.
   TSPC is dynamic: the timing data are for a running clock; see char/README.md, 'Dividers'.
   Clock limits (CLK min_period, min_pulse_width_high/low): reports/toggle.md (made at commit 12b3035bb26a), its div2 row at this corner's process and temperature, min_period = 1 / the highest rate, pulse widths = the input's phases there.
   Limits: max_transition of each input = the largest slew its tables cover; Q's min_capacitance =
     the smallest table load; Q's max_capacitance = the largest load, at most the tables' last, at
     which Q's worst 20-80 % transition stays within the inputs' max_transition (char/README.md).
   Leakage (leakage_power, cell_leakage_power = mean of the 4 states): static power of the
     stopped cell once it has settled: the state's inputs held for 3000 us after it is set,
     power of the supply and the input sources averaged over the last 500 us (char/README.md, 'Leakage').
     Q lost with the clock stopped (Q 10 % of VDD away from its value): !CLK&Q at 146 us; CLK&!Q at 287.1 us.
     A state that loses Q keeps its name; its value is the settled power with its inputs held.
   Generated 2026-12-18 10:46 UTC. Do not edit by hand: `make views` rewrites it.
  */
  cell (stqa_tspc_div2_1) {
    area : 19.9584;
    cell_footprint : "tspc_div2";
    cell_leakage_power : 4.77211e+07;
    leakage_power () {
      value : 5.4166e+07;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 5.41668e+07;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 4.12759e+07;
      when : "CLK&!Q";
    }
    leakage_power () {
      value : 4.12759e+07;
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
      max_capacitance : 0.108;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (stqa_delay_5x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0592862, 0.0662244, 0.0791489, 0.0882474, 0.103597, 0.127336, 0.165791", \
            "0.0714527, 0.0784142, 0.0913474, 0.10044, 0.115788, 0.139542, 0.178026", \
            "0.0884383, 0.0953435, 0.108191, 0.117241, 0.132544, 0.156273, 0.194763", \
            "0.108589, 0.116194, 0.129802, 0.139125, 0.154689, 0.178451, 0.216879", \
            "0.131272, 0.140016, 0.15539, 0.165351, 0.181344, 0.205384, 0.244022" \
          );
        }
        rise_transition (stqa_delay_5x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.015899, 0.0213206, 0.0333905, 0.0433312, 0.062053, 0.0937879, 0.148098", \
            "0.0159959, 0.0214377, 0.0335484, 0.0434959, 0.0622041, 0.0939071, 0.148183", \
            "0.0166709, 0.0219184, 0.0338551, 0.043731, 0.0623522, 0.0939781, 0.148205", \
            "0.0204012, 0.0255189, 0.0367221, 0.0460688, 0.0639523, 0.0948639, 0.148489", \
            "0.0270298, 0.0323282, 0.0428882, 0.0513068, 0.0678934, 0.0976583, 0.150434" \
          );
        }
        cell_fall (stqa_delay_5x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0861112, 0.0916554, 0.101593, 0.108367, 0.119502, 0.136133, 0.162504", \
            "0.097871, 0.103424, 0.113367, 0.120144, 0.131272, 0.147894, 0.174268", \
            "0.110454, 0.116005, 0.125947, 0.132726, 0.143856, 0.160475, 0.186843", \
            "0.123771, 0.129311, 0.139226, 0.145982, 0.157122, 0.173783, 0.200174", \
            "0.14105, 0.14662, 0.156563, 0.163329, 0.174453, 0.191062, 0.217365" \
          );
        }
        fall_transition (stqa_delay_5x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0129661, 0.0165929, 0.0245842, 0.0310339, 0.0428573, 0.0627246, 0.0969523", \
            "0.0130283, 0.0166694, 0.0246515, 0.0310816, 0.0428847, 0.0627428, 0.0969768", \
            "0.0131139, 0.016731, 0.0247036, 0.0311226, 0.0429082, 0.0627575, 0.0969879", \
            "0.0131218, 0.0167465, 0.0247043, 0.0311646, 0.0430028, 0.0629001, 0.097139", \
            "0.0133817, 0.0170035, 0.0249004, 0.0312913, 0.0430163, 0.062792, 0.0969048" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.3294;
      capacitance : 0.00694596;
      rise_capacitance : 0.00628063;
      rise_capacitance_range (0.00624356, 0.00628063);
      fall_capacitance : 0.0076113;
      fall_capacitance_range (0.00490162, 0.0076113);
      min_period : 0.145248;
      min_pulse_width_high : 0.0726239;
      min_pulse_width_low : 0.0726239;
    }
  }
}
