/* Test input of tests/test_liberty_dividers.py, not a view of the library: the typ Liberty of
   the two dividers written by char/characterise.py from their hand schematics
   (cells/netlist/<cell>.cdl), with the planted toggle table tests/cases/char/toggle_three.md
   for the clock limits and a placeholder area. */
/*
 Library stqa_typ_1p20V_27C: cell stqa_tspc_div2_1, characterised in ngspice by char/characterise.py.
 Corner typ: models cornerMOSlv.lib section mos_tt, 1.2 V, 27.0 C.
 Netlist: cells/netlist/stqa_tspc_div2_1.cdl (content sha256 65d398ffe38dd7fa..., char/spice.py netlist_digest),
   made by: hand schematic cells/netlist/stqa_tspc_div2_1.cdl (git)
   its first line: ************************************************************************
 Source tree: git eacf32b0a0c5+uncommitted-changes; command: char/characterise.py --netlist cells/netlist/{cell}.cdl --netlist-made-by hand schematic cells/netlist/{cell}.cdl (git) --area 0 --jobs 2 --work build/kc/work --out-dir build/kc/lib --json build/kc/results.json --toggle-report tests/cases/char/toggle_three.md --cells stqa_tspc_div2_1 stqa_div2_1
 Area: PLACEHOLDER given on the command line (--area), not from a GDS.
 Waveforms (spec/spec.yaml): ideal-source linear ramps, full ramp = slew x 1.6666667; delays 50 %, slews 20-80 %.
 CLK->Q: Q toggles at every rising CLK edge; the bench clocks the cell to a known state first, and
   cell_rise/rise_transition are from the edge where Q goes 0 -> 1, cell_fall/fall_transition from the one where it goes 1 -> 0.
 No reset: the power-up state is not known; the benches read Q's state from the waveform.
 TSPC is dynamic: the timing data are for a running clock; see char/README.md, 'Dividers'.
 Clock limits (CLK min_period, min_pulse_width_high/low): tests/cases/char/toggle_three.md (made at commit eacf32b0a0c5 with uncommitted changes), its div2 row at this corner's process and temperature, min_period = 1 / the highest rate, pulse widths = the input's phases there.
 Limits: max_transition of each input = the largest slew its tables cover; Q's min_capacitance =
   the smallest table load; Q's max_capacitance = the largest load, at most the tables' last, at
   which Q's worst 20-80 % transition stays within the inputs' max_transition (char/README.md).
 Leakage (leakage_power, cell_leakage_power = mean of the 4 states): static power of the
   stopped cell once it has settled: the state's inputs held for 3000 us after it is set,
   power of the supply and the input sources averaged over the last 500 us (char/README.md, 'Leakage').
   Q lost with the clock stopped (Q 10 % of VDD away from its value): !CLK&Q at 124.7 us; CLK&!Q at 313.2 us.
   A state that loses Q keeps its name; its value is the settled power with its inputs held.
 Generated 2026-12-18 08:06 UTC. Do not edit by hand: `make views` rewrites it.
*/
library (stqa_typ_1p20V_27C) {
  comment : "stqa characterisation (ngspice)";
  date : "2026-12-18 08:06 UTC";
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
  default_max_transition : 0.3294;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (stqa_typ_1p20V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : stqa_typ_1p20V_27C;
  lu_table_template (stqa_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.0186, 0.174, 0.6408");
  }
  lu_table_template (stqa_delay_5x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
    index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
  }
  lu_table_template (stqa_delay_6x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
    index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
  }
  cell (stqa_tspc_div2_1) {
    area : 0;
    cell_footprint : "tspc_div2";
    cell_leakage_power : 9.53406e+06;
    leakage_power () {
      value : 1.87282e+06;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 1.87294e+06;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 1.71952e+07;
      when : "CLK&!Q";
    }
    leakage_power () {
      value : 1.71952e+07;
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
            "0.064424, 0.0740927, 0.0920067, 0.105024, 0.127748, 0.164076, 0.224085", \
            "0.077626, 0.0873237, 0.105223, 0.118227, 0.140949, 0.177302, 0.237349", \
            "0.096506, 0.106133, 0.123952, 0.136925, 0.159628, 0.195992, 0.256082", \
            "0.1219, 0.132319, 0.15074, 0.163805, 0.186484, 0.222792, 0.282861", \
            "0.154403, 0.166778, 0.18696, 0.200498, 0.223526, 0.260063, 0.320208" \
          );
        }
        rise_transition (stqa_delay_5x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0175072, 0.0253519, 0.0439144, 0.0597082, 0.0897383, 0.140468, 0.226439", \
            "0.0176175, 0.0254898, 0.0440703, 0.0598525, 0.0898518, 0.140548, 0.226499", \
            "0.0179176, 0.0257612, 0.0442693, 0.0600034, 0.0899421, 0.140596, 0.226525", \
            "0.0217067, 0.0288743, 0.0461633, 0.0612962, 0.0905911, 0.140806, 0.226566", \
            "0.0291691, 0.0362283, 0.0516478, 0.0656088, 0.0937248, 0.142843, 0.227641" \
          );
        }
        cell_fall (stqa_delay_5x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.101481, 0.109376, 0.123118, 0.132594, 0.14836, 0.172505, 0.211643", \
            "0.116263, 0.124175, 0.137941, 0.147429, 0.163193, 0.187367, 0.226552", \
            "0.133145, 0.14105, 0.154824, 0.16432, 0.180091, 0.204277, 0.243478", \
            "0.152814, 0.160808, 0.174654, 0.184178, 0.199979, 0.224177, 0.263384", \
            "0.177484, 0.185409, 0.19916, 0.208642, 0.224405, 0.24856, 0.287716" \
          );
        }
        fall_transition (stqa_delay_5x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0151217, 0.0202334, 0.0318019, 0.041177, 0.0585998, 0.088089, 0.138769", \
            "0.0152026, 0.0203213, 0.0318687, 0.0412142, 0.058631, 0.0881217, 0.138824", \
            "0.015263, 0.0203808, 0.0319141, 0.041248, 0.0586555, 0.0881462, 0.138853", \
            "0.0154729, 0.0206251, 0.0321047, 0.0414089, 0.0587733, 0.0882291, 0.138905", \
            "0.0154868, 0.0205888, 0.0320763, 0.0413934, 0.0587673, 0.0882867, 0.13913" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.3294;
      capacitance : 0.00544904;
      rise_capacitance : 0.00488972;
      rise_capacitance_range (0.00486461, 0.00488972);
      fall_capacitance : 0.00600837;
      fall_capacitance_range (0.00372416, 0.00600837);
      min_period : 0.161662;
      min_pulse_width_high : 0.0808309;
      min_pulse_width_low : 0.0808309;
    }
  }
  /*
   Library stqa_typ_1p20V_27C: cell stqa_div2_1, characterised in ngspice by char/characterise.py.
   Corner typ: models cornerMOSlv.lib section mos_tt, 1.2 V, 27.0 C.
   Netlist: cells/netlist/stqa_div2_1.cdl (content sha256 c22213dd302d373e..., char/spice.py netlist_digest),
     made by: hand schematic cells/netlist/stqa_div2_1.cdl (git)
     its first line: ************************************************************************
   Source tree: git eacf32b0a0c5+uncommitted-changes; command: char/characterise.py --netlist cells/netlist/{cell}.cdl --netlist-made-by hand schematic cells/netlist/{cell}.cdl (git) --area 0 --jobs 2 --work build/kc/work --out-dir build/kc/lib --json build/kc/results.json --toggle-report tests/cases/char/toggle_three.md --cells stqa_tspc_div2_1 stqa_div2_1
   Area: PLACEHOLDER given on the command line (--area), not from a GDS.
   Waveforms (spec/spec.yaml): ideal-source linear ramps, full ramp = slew x 1.6666667; delays 50 %, slews 20-80 %.
   CLK->Q: Q toggles at every rising CLK edge; the bench clocks the cell to a known state first, and
     cell_rise/rise_transition are from the edge where Q goes 0 -> 1, cell_fall/fall_transition from the one where it goes 1 -> 0.
   RESET_B->Q (clear, Q falls): measured with CLK low and with CLK high; each table point is the greater of the two.
   Recovery/removal of RESET_B's rising edge to CLK: bisection on the offset, 12 iterations after the bracket ends, load 0.001 pF;
     recovery pass = the edge toggles Q (0 -> 1) with CLK->Q at most 1.10 x the reference delay, no later crossing;
     removal pass = Q stays 0 through the edge (no 50 % crossing, final value within 10 % of 0); value = smallest passing offset.
   Clock limits (CLK min_period, min_pulse_width_high/low): tests/cases/char/toggle_three.md (made at commit eacf32b0a0c5 with uncommitted changes), its div2 row at this corner's process and temperature, min_period = 1 / the highest rate, pulse widths = the input's phases there.
   Limits: max_transition of each input = the largest slew its tables cover; Q's min_capacitance =
     the smallest table load; Q's max_capacitance = the largest load, at most the tables' last, at
     which Q's worst 20-80 % transition stays within the inputs' max_transition (char/README.md).
   Leakage (leakage_power, cell_leakage_power = mean of the 6 states): static power of the
     stopped cell once it has settled: the state's inputs held for 3000 us after it is set,
     power of the supply and the input sources averaged over the last 500 us (char/README.md, 'Leakage').
     Q lost with the clock stopped (Q 10 % of VDD away from its value): none.
     A state that loses Q keeps its name; its value is the settled power with its inputs held.
   Generated 2026-12-18 08:10 UTC. Do not edit by hand: `make views` rewrites it.
  */
  cell (stqa_div2_1) {
    area : 0;
    cell_footprint : "div2_reset";
    cell_leakage_power : 351.19;
    leakage_power () {
      value : 404.272;
      when : "!CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 350.016;
      when : "!CLK&RESET_B&Q";
    }
    leakage_power () {
      value : 366.595;
      when : "CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 388.527;
      when : "CLK&RESET_B&Q";
    }
    leakage_power () {
      value : 270.08;
      when : "!CLK&!RESET_B&!Q";
    }
    leakage_power () {
      value : 327.648;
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
            "0.1428, 0.163603, 0.200796, 0.226954, 0.272454, 0.344737, 0.464287", \
            "0.156589, 0.177388, 0.214578, 0.240734, 0.286232, 0.358513, 0.478064", \
            "0.177179, 0.197977, 0.235166, 0.261318, 0.306809, 0.379087, 0.498638", \
            "0.206654, 0.22746, 0.264652, 0.290798, 0.336281, 0.408553, 0.528103", \
            "0.250417, 0.271234, 0.308417, 0.334557, 0.380032, 0.452298, 0.571847", \
            "0.311419, 0.332216, 0.3694, 0.395536, 0.441033, 0.513305, 0.632849" \
          );
        }
        rise_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0281437, 0.0458018, 0.0837118, 0.114831, 0.173695, 0.274103, 0.445108", \
            "0.0281366, 0.045803, 0.0837114, 0.114831, 0.173695, 0.274103, 0.445108", \
            "0.0281341, 0.0457961, 0.0837054, 0.114829, 0.173695, 0.274102, 0.445108", \
            "0.0281316, 0.0457897, 0.0837001, 0.114827, 0.173696, 0.274103, 0.445108", \
            "0.0281097, 0.0457758, 0.0836831, 0.114811, 0.173692, 0.274104, 0.445109", \
            "0.0280234, 0.0457366, 0.0836691, 0.114821, 0.173721, 0.274133, 0.44511" \
          );
        }
        cell_fall (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.145306, 0.168166, 0.204684, 0.228368, 0.267294, 0.326613, 0.422555", \
            "0.159045, 0.181897, 0.21841, 0.242095, 0.281023, 0.340343, 0.436286", \
            "0.179299, 0.202144, 0.238654, 0.262344, 0.301278, 0.360605, 0.456553", \
            "0.208634, 0.231446, 0.267943, 0.291644, 0.330597, 0.389941, 0.485906", \
            "0.253699, 0.276455, 0.312969, 0.336695, 0.375685, 0.435064, 0.53106", \
            "0.318628, 0.341351, 0.377824, 0.401613, 0.440722, 0.500191, 0.596255" \
          );
        }
        fall_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0324306, 0.0483146, 0.07672, 0.0989697, 0.141127, 0.213186, 0.33783", \
            "0.0324373, 0.0483233, 0.076725, 0.0989711, 0.141129, 0.213187, 0.33783", \
            "0.0324498, 0.0483367, 0.076736, 0.0989786, 0.141131, 0.213188, 0.33783", \
            "0.032436, 0.0483593, 0.07677, 0.0990005, 0.141141, 0.213192, 0.337832", \
            "0.0325754, 0.0485301, 0.0769204, 0.0991068, 0.141198, 0.213217, 0.337841", \
            "0.0330837, 0.0488868, 0.0771989, 0.0993893, 0.141466, 0.213427, 0.337946" \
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
            "0.206676, 0.237679, 0.279992, 0.304548, 0.343944, 0.403535, 0.499555", \
            "0.220356, 0.251366, 0.293675, 0.318235, 0.357634, 0.417225, 0.51325", \
            "0.240938, 0.271944, 0.314241, 0.338797, 0.378199, 0.437793, 0.533823", \
            "0.275196, 0.306199, 0.348473, 0.373024, 0.412429, 0.472031, 0.568077", \
            "0.341892, 0.372902, 0.415187, 0.439725, 0.47914, 0.538759, 0.634827", \
            "0.45586, 0.488825, 0.531979, 0.556611, 0.596009, 0.655573, 0.751587" \
          );
        }
        fall_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0536213, 0.0694951, 0.0891505, 0.106883, 0.145463, 0.21559, 0.339256", \
            "0.053663, 0.0695301, 0.0891716, 0.106897, 0.14547, 0.215593, 0.339257", \
            "0.053693, 0.0695559, 0.0892046, 0.106925, 0.145485, 0.215599, 0.339258", \
            "0.0537603, 0.0696291, 0.0892972, 0.107002, 0.145527, 0.215617, 0.339264", \
            "0.0542619, 0.0701513, 0.0897433, 0.107322, 0.145695, 0.215691, 0.339288", \
            "0.0625633, 0.0767621, 0.0931457, 0.109438, 0.146791, 0.216177, 0.339447" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.6408;
      capacitance : 0.00213321;
      rise_capacitance : 0.00213226;
      rise_capacitance_range (0.00213181, 0.00213226);
      fall_capacitance : 0.00213415;
      fall_capacitance_range (0.0021323, 0.00213415);
      min_period : 0.508081;
      min_pulse_width_high : 0.254041;
      min_pulse_width_low : 0.254041;
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 0.6408;
      capacitance : 0.00347469;
      rise_capacitance : 0.00345785;
      rise_capacitance_range (0.00285616, 0.00345785);
      fall_capacitance : 0.00349152;
      fall_capacitance_range (0.00285041, 0.00349152);
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.000993164, -0.0668755, -0.17792", \
            "0.0449697, -0.0227051, -0.129879", \
            "0.167958, 0.0824116, -0.0359873" \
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
            "0.028792, 0.0938711, 0.200209", \
            "-0.0130647, 0.0503125, 0.154005", \
            "-0.0747354, -0.0138101, 0.0832344" \
          );
        }
      }
    }
  }
}
