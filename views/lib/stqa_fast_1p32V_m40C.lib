/*
 Library stqa_fast_1p32V_m40C: cell stqa_tspc_dff_1, characterised in ngspice by char/characterise.py.
 Corner fast: models cornerMOSlv.lib section mos_ff, 1.32 V, -40.0 C.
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
   Q lost with the clock stopped (Q 10 % of VDD away from its value): !CLK&!D&Q at 130.9 us; !CLK&D&Q at 130.9 us; CLK&!D&Q at 51.99 us; CLK&D&!Q at 208.8 us.
   A state that loses Q keeps its name; its value is the settled power with its inputs held.
 Generated 2026-12-18 12:05 UTC. Do not edit by hand: `make views` rewrites it.
*/
library (stqa_fast_1p32V_m40C) {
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
     Q lost with the clock stopped (Q 10 % of VDD away from its value): !CLK&Q at 146 us; CLK&!Q at 287.1 us.
     A state that loses Q keeps its name; its value is the settled power with its inputs held.
   Generated 2026-12-18 12:07 UTC. Do not edit by hand: `make views` rewrites it.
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
  /*
   Library stqa_fast_1p32V_m40C: cell stqa_div2_1, characterised in ngspice by char/characterise.py.
   Corner fast: models cornerMOSlv.lib section mos_ff, 1.32 V, -40.0 C.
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
    cell_leakage_power : 683.883;
    leakage_power () {
      value : 758.756;
      when : "!CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 698.137;
      when : "!CLK&RESET_B&Q";
    }
    leakage_power () {
      value : 748.155;
      when : "CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 749.722;
      when : "CLK&RESET_B&Q";
    }
    leakage_power () {
      value : 517.298;
      when : "!CLK&!RESET_B&!Q";
    }
    leakage_power () {
      value : 631.228;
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
      max_capacitance : 0.108;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.128189, 0.143389, 0.170624, 0.188581, 0.217348, 0.262541, 0.3383", \
            "0.141102, 0.1563, 0.183535, 0.201491, 0.230257, 0.275449, 0.351207", \
            "0.159725, 0.174926, 0.202163, 0.220117, 0.248879, 0.294068, 0.369825", \
            "0.184684, 0.199887, 0.227124, 0.245075, 0.273833, 0.319018, 0.394775", \
            "0.220583, 0.235776, 0.263003, 0.280948, 0.309692, 0.35487, 0.430624", \
            "0.270273, 0.285413, 0.312601, 0.330529, 0.359269, 0.404461, 0.480224" \
          );
        }
        rise_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0238744, 0.0364013, 0.0607827, 0.0786963, 0.113656, 0.176084, 0.285754", \
            "0.0238753, 0.0363998, 0.0607808, 0.0786962, 0.113656, 0.176084, 0.285755", \
            "0.0238701, 0.0363988, 0.0607784, 0.0786939, 0.113655, 0.176085, 0.285754", \
            "0.0238573, 0.0363838, 0.0607654, 0.0786846, 0.113652, 0.176084, 0.285755", \
            "0.0237967, 0.0363481, 0.0607402, 0.0786625, 0.113634, 0.176071, 0.28575", \
            "0.0236679, 0.0362371, 0.0606682, 0.0786189, 0.113628, 0.176095, 0.28577" \
          );
        }
        cell_fall (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.123418, 0.139709, 0.166298, 0.182089, 0.207325, 0.246439, 0.310469", \
            "0.136284, 0.152572, 0.179159, 0.194949, 0.220187, 0.259302, 0.323334", \
            "0.154688, 0.17097, 0.197548, 0.21334, 0.238582, 0.277704, 0.34174", \
            "0.179847, 0.196081, 0.222627, 0.23842, 0.263668, 0.3028, 0.366848", \
            "0.21692, 0.23311, 0.259633, 0.275431, 0.300708, 0.339871, 0.403943", \
            "0.269576, 0.285792, 0.312292, 0.328084, 0.353371, 0.392589, 0.456714" \
          );
        }
        fall_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0261447, 0.0377601, 0.0553537, 0.0685775, 0.0955661, 0.144766, 0.230989", \
            "0.0261514, 0.0377645, 0.0553586, 0.0685802, 0.0955681, 0.144767, 0.230991", \
            "0.0261491, 0.0377747, 0.055372, 0.0685924, 0.0955747, 0.144771, 0.230993", \
            "0.0261335, 0.0377728, 0.0554011, 0.0686162, 0.0955843, 0.144773, 0.230992", \
            "0.0263561, 0.0379529, 0.0555456, 0.0687396, 0.0956732, 0.144836, 0.231029", \
            "0.0270827, 0.0384863, 0.0558519, 0.0689451, 0.0958248, 0.144962, 0.231136" \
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
            "0.163753, 0.185457, 0.219266, 0.238259, 0.267026, 0.308627, 0.373686", \
            "0.176593, 0.198298, 0.232104, 0.251095, 0.279863, 0.321465, 0.386527", \
            "0.195862, 0.217564, 0.25136, 0.270347, 0.299113, 0.340718, 0.405785", \
            "0.227622, 0.249333, 0.283126, 0.30211, 0.330873, 0.372484, 0.437561", \
            "0.287609, 0.309384, 0.343146, 0.362114, 0.390851, 0.43244, 0.497505", \
            "0.379355, 0.403477, 0.438999, 0.458332, 0.48733, 0.529052, 0.594105" \
          );
        }
        fall_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0430704, 0.0562207, 0.0730272, 0.0846602, 0.108527, 0.153805, 0.235904", \
            "0.0430867, 0.0562419, 0.0730434, 0.0846777, 0.108538, 0.15381, 0.235906", \
            "0.0431179, 0.0562681, 0.0730842, 0.0847175, 0.108567, 0.153825, 0.235911", \
            "0.0432577, 0.0564168, 0.0732451, 0.0848637, 0.108666, 0.153874, 0.23593", \
            "0.0450165, 0.0577666, 0.0741454, 0.0855568, 0.109097, 0.154091, 0.236021", \
            "0.0563968, 0.0671021, 0.0804143, 0.090088, 0.11192, 0.155722, 0.236814" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.6408;
      capacitance : 0.00293526;
      rise_capacitance : 0.00293673;
      rise_capacitance_range (0.0029267, 0.00293673);
      fall_capacitance : 0.00293378;
      fall_capacitance_range (0.00293182, 0.00293378);
      min_period : 0.278812;
      min_pulse_width_high : 0.139406;
      min_pulse_width_low : 0.139406;
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 0.6408;
      capacitance : 0.00434752;
      rise_capacitance : 0.00439076;
      rise_capacitance_range (0.00371832, 0.00439076);
      fall_capacitance : 0.00430429;
      fall_capacitance_range (0.00370787, 0.00430429);
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "-0.00120215, -0.0618645, -0.154497", \
            "0.0347473, -0.0258691, -0.114003", \
            "0.139069, 0.0629062, -0.0347002" \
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
            "0.034001, 0.0913784, 0.17781", \
            "-0.000102784, 0.055, 0.139435", \
            "-0.046626, 0.0062876, 0.0846191" \
          );
        }
      }
    }
  }
}
