/*
 Library stqa_typ_1p20V_27C: cell stqa_tspc_dff_1, characterised in ngspice by char/characterise.py.
 Corner typ: models cornerMOSlv.lib section mos_tt, 1.2 V, 27.0 C.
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
   Q lost with the clock stopped (Q 10 % of VDD away from its value): !CLK&!D&Q at 119.4 us; !CLK&D&Q at 119.4 us; CLK&!D&Q at 25.44 us; CLK&D&!Q at 158.1 us.
   A state that loses Q keeps its name; its value is the settled power with its inputs held.
 Generated 2026-12-18 12:05 UTC. Do not edit by hand: `make views` rewrites it.
*/
library (stqa_typ_1p20V_27C) {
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
    cell_leakage_power : 121062;
    leakage_power () {
      value : 179425;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 179433;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 179425;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 179431;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 238.312;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 238.312;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 125155;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 125150;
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
            "0.0637244, 0.0782081, 0.108193, 0.131979, 0.175473, 0.246889, 0.366122", \
            "0.0769333, 0.0913911, 0.121348, 0.145161, 0.188706, 0.260173, 0.379446", \
            "0.0952324, 0.109642, 0.13956, 0.163384, 0.206976, 0.278511, 0.397845", \
            "0.118341, 0.133521, 0.163963, 0.187775, 0.231338, 0.302889, 0.422266", \
            "0.14731, 0.164285, 0.195357, 0.219374, 0.263282, 0.334977, 0.454276", \
            "0.17369, 0.194925, 0.228739, 0.252795, 0.296209, 0.367726, 0.487442" \
          );
        }
        rise_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0194169, 0.0343777, 0.0728638, 0.105976, 0.168071, 0.271196, 0.444038", \
            "0.0196177, 0.0346027, 0.0730183, 0.106091, 0.168155, 0.271267, 0.444107", \
            "0.0202089, 0.0349679, 0.0731704, 0.10618, 0.168203, 0.271303, 0.444141", \
            "0.0234581, 0.0373862, 0.0743386, 0.106823, 0.168361, 0.271327, 0.44415", \
            "0.0300513, 0.0423233, 0.0770743, 0.109071, 0.170001, 0.27231, 0.44445", \
            "0.0420569, 0.0540662, 0.0837332, 0.112974, 0.172032, 0.273922, 0.445998" \
          );
        }
        cell_fall (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.114424, 0.127392, 0.152543, 0.171891, 0.206905, 0.264115, 0.359391", \
            "0.128771, 0.141735, 0.166883, 0.186226, 0.221236, 0.27845, 0.373743", \
            "0.145855, 0.158807, 0.183953, 0.203292, 0.238292, 0.295499, 0.390792", \
            "0.16795, 0.180949, 0.206126, 0.225467, 0.260456, 0.317645, 0.412925", \
            "0.19836, 0.211375, 0.236553, 0.255881, 0.290864, 0.348133, 0.443411", \
            "0.241706, 0.254872, 0.280151, 0.299506, 0.334458, 0.391547, 0.486692" \
          );
        }
        fall_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.017961, 0.0291429, 0.0571739, 0.0813533, 0.127029, 0.203352, 0.331637", \
            "0.0180472, 0.0292213, 0.0572257, 0.0813922, 0.127051, 0.203361, 0.331641", \
            "0.0181057, 0.0292764, 0.0572589, 0.0814131, 0.127064, 0.203367, 0.331642", \
            "0.0183297, 0.0294265, 0.0573285, 0.0814561, 0.127082, 0.203374, 0.331645", \
            "0.0185109, 0.0296028, 0.0574209, 0.0815735, 0.127276, 0.203591, 0.331843", \
            "0.0192581, 0.0301983, 0.0577911, 0.0817761, 0.127248, 0.20342, 0.331787" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.6408;
      capacitance : 0.00653788;
      rise_capacitance : 0.00651268;
      rise_capacitance_range (0.00611575, 0.00651268);
      fall_capacitance : 0.00656308;
      fall_capacitance_range (0.00544457, 0.00656308);
      min_period : 0.177828;
      min_pulse_width_high : 0.088914;
      min_pulse_width_low : 0.088914;
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 0.6408;
      capacitance : 0.00416004;
      rise_capacitance : 0.00415073;
      rise_capacitance_range (0.00364532, 0.00415073);
      fall_capacitance : 0.00416934;
      fall_capacitance_range (0.00314828, 0.00416934);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.034001, 0.089135, 0.151018", \
            "0.0243254, 0.080625, 0.13441", \
            "0.0412158, 0.123859, 0.167013" \
          );
        }
        fall_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "-0.0404131, -0.0781235, -0.0804451", \
            "-0.0741353, -0.106563, -0.109274", \
            "-0.106798, -0.132889, -0.142482" \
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
            "0.00263965, -0.0263867, -0.0553403", \
            "0.0399587, -0.00213867, -0.034167", \
            "0.0805122, 0.013916, -0.0353438" \
          );
        }
        fall_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.0609526, 0.108108, 0.16015", \
            "0.107106, 0.144463, 0.194", \
            "0.166396, 0.187196, 0.23688" \
          );
        }
      }
    }
  }
  /*
   Library stqa_typ_1p20V_27C: cell stqa_tspc_div2_1, characterised in ngspice by char/characterise.py.
   Corner typ: models cornerMOSlv.lib section mos_tt, 1.2 V, 27.0 C.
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
     Q lost with the clock stopped (Q 10 % of VDD away from its value): !CLK&Q at 161.2 us; CLK&!Q at 471 us.
     A state that loses Q keeps its name; its value is the settled power with its inputs held.
   Generated 2026-12-18 12:07 UTC. Do not edit by hand: `make views` rewrites it.
  */
  cell (stqa_tspc_div2_1) {
    area : 19.9584;
    cell_footprint : "tspc_div2";
    cell_leakage_power : 9.5204e+06;
    leakage_power () {
      value : 1.8455e+06;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 1.84561e+06;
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
            "0.0839203, 0.0943414, 0.113741, 0.127551, 0.151143, 0.18811, 0.248505", \
            "0.097281, 0.107768, 0.127229, 0.141054, 0.164664, 0.201659, 0.262089", \
            "0.116361, 0.126832, 0.146246, 0.160041, 0.183625, 0.220619, 0.281083", \
            "0.145465, 0.156171, 0.175632, 0.18941, 0.212952, 0.249906, 0.310366", \
            "0.185881, 0.198226, 0.219438, 0.23379, 0.257829, 0.295113, 0.355468" \
          );
        }
        rise_transition (stqa_delay_5x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0230787, 0.0311561, 0.0497779, 0.0653584, 0.0948588, 0.144885, 0.230235", \
            "0.0232604, 0.0313734, 0.0500275, 0.0656034, 0.0950745, 0.145056, 0.230362", \
            "0.0233507, 0.0315152, 0.0502073, 0.0657778, 0.0952188, 0.145157, 0.230428", \
            "0.0255664, 0.0331289, 0.0510462, 0.066332, 0.0955154, 0.145274, 0.230449", \
            "0.0329132, 0.04029, 0.0566979, 0.0709929, 0.0989016, 0.147281, 0.231345" \
          );
        }
        cell_fall (stqa_delay_5x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.124954, 0.133324, 0.148187, 0.158311, 0.174991, 0.199867, 0.239303", \
            "0.140087, 0.14847, 0.16335, 0.173492, 0.190165, 0.215034, 0.254496", \
            "0.158085, 0.166471, 0.181356, 0.191504, 0.208174, 0.233038, 0.272507", \
            "0.181076, 0.189468, 0.204361, 0.214514, 0.231189, 0.256055, 0.295521", \
            "0.211262, 0.219674, 0.234555, 0.244687, 0.261332, 0.286162, 0.325674" \
          );
        }
        fall_transition (stqa_delay_5x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.019187, 0.0244766, 0.0362331, 0.0457321, 0.0630054, 0.0919371, 0.141757", \
            "0.0192935, 0.0245842, 0.0363319, 0.0457914, 0.0630284, 0.0919512, 0.141793", \
            "0.0193717, 0.0246659, 0.0364036, 0.0458403, 0.0630573, 0.0919731, 0.141822", \
            "0.019515, 0.0247826, 0.0364912, 0.045901, 0.0630972, 0.0919992, 0.141843", \
            "0.0196842, 0.0249574, 0.0366094, 0.0459821, 0.0631623, 0.0921435, 0.142059" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.3294;
      capacitance : 0.00662484;
      rise_capacitance : 0.00602161;
      rise_capacitance_range (0.00598571, 0.00602161);
      fall_capacitance : 0.00722808;
      fall_capacitance_range (0.00475746, 0.00722808);
      min_period : 0.217716;
      min_pulse_width_high : 0.108858;
      min_pulse_width_low : 0.108858;
    }
  }
  /*
   Library stqa_typ_1p20V_27C: cell stqa_div2_1, characterised in ngspice by char/characterise.py.
   Corner typ: models cornerMOSlv.lib section mos_tt, 1.2 V, 27.0 C.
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
            "0.191988, 0.21466, 0.2553, 0.282378, 0.326294, 0.396642, 0.515923", \
            "0.205675, 0.228313, 0.268924, 0.295996, 0.33991, 0.410256, 0.529538", \
            "0.22647, 0.249088, 0.28968, 0.316748, 0.360658, 0.431001, 0.550281", \
            "0.259263, 0.281875, 0.322466, 0.349529, 0.393433, 0.46377, 0.583047", \
            "0.311368, 0.333988, 0.374586, 0.401643, 0.445539, 0.515872, 0.635144", \
            "0.385652, 0.408275, 0.448882, 0.475931, 0.519814, 0.590135, 0.709399" \
          );
        }
        rise_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0347296, 0.0532313, 0.0904665, 0.118321, 0.173456, 0.272174, 0.444869", \
            "0.0347273, 0.0532323, 0.0904662, 0.118318, 0.173456, 0.272173, 0.444869", \
            "0.0347234, 0.0532289, 0.0904628, 0.118316, 0.173455, 0.272173, 0.444868", \
            "0.0347225, 0.0532231, 0.0904559, 0.118311, 0.173454, 0.272173, 0.444868", \
            "0.0346897, 0.053204, 0.0904427, 0.118305, 0.173453, 0.272176, 0.444869", \
            "0.0346578, 0.0531789, 0.0904232, 0.118293, 0.173444, 0.272173, 0.444864" \
          );
        }
        cell_fall (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.18699, 0.212464, 0.253236, 0.27694, 0.31445, 0.372537, 0.468293", \
            "0.200728, 0.226168, 0.266914, 0.290616, 0.328126, 0.386213, 0.48197", \
            "0.221393, 0.246812, 0.287541, 0.311242, 0.348754, 0.406845, 0.502604", \
            "0.253741, 0.27914, 0.319852, 0.343555, 0.381074, 0.439173, 0.534939", \
            "0.30621, 0.331492, 0.372137, 0.395843, 0.433375, 0.491493, 0.587279", \
            "0.382617, 0.407844, 0.448462, 0.472174, 0.509741, 0.56792, 0.663766" \
          );
        }
        fall_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0402087, 0.0577701, 0.0830578, 0.101583, 0.139991, 0.211504, 0.337843", \
            "0.0402143, 0.0577725, 0.0830582, 0.101584, 0.139991, 0.211504, 0.337844", \
            "0.0402298, 0.0577893, 0.0830718, 0.101593, 0.139997, 0.211508, 0.337847", \
            "0.0402334, 0.0578078, 0.0831014, 0.101616, 0.14001, 0.211515, 0.337851", \
            "0.0402581, 0.0578373, 0.0831617, 0.101664, 0.14003, 0.211521, 0.337853", \
            "0.0405929, 0.0581211, 0.0833833, 0.10184, 0.140171, 0.211639, 0.33794" \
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
            "0.258701, 0.293788, 0.346892, 0.375786, 0.419165, 0.481676, 0.579341", \
            "0.272434, 0.307476, 0.360549, 0.389441, 0.432821, 0.495332, 0.592998", \
            "0.293061, 0.328051, 0.381084, 0.40997, 0.453346, 0.515862, 0.613531", \
            "0.327425, 0.362367, 0.415351, 0.444224, 0.4876, 0.550119, 0.647798", \
            "0.395389, 0.430339, 0.48332, 0.512194, 0.555571, 0.618101, 0.715803", \
            "0.52073, 0.556472, 0.609738, 0.638629, 0.681985, 0.744492, 0.842174" \
          );
        }
        fall_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0667697, 0.0872298, 0.111129, 0.127308, 0.161228, 0.226811, 0.346468", \
            "0.0668021, 0.0872626, 0.111151, 0.127326, 0.161238, 0.226815, 0.34647", \
            "0.0668265, 0.0872858, 0.111178, 0.127351, 0.161255, 0.226824, 0.346473", \
            "0.0668742, 0.0873354, 0.111244, 0.12742, 0.161305, 0.226847, 0.346481", \
            "0.0672089, 0.0876917, 0.111604, 0.127735, 0.161507, 0.226945, 0.346518", \
            "0.0723571, 0.0917159, 0.113846, 0.129257, 0.162362, 0.227359, 0.346687" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.6408;
      capacitance : 0.00282095;
      rise_capacitance : 0.002827;
      rise_capacitance_range (0.00280033, 0.002827);
      fall_capacitance : 0.0028149;
      fall_capacitance_range (0.00281125, 0.0028149);
      min_period : 0.437145;
      min_pulse_width_high : 0.218573;
      min_pulse_width_low : 0.218573;
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 0.6408;
      capacitance : 0.00410834;
      rise_capacitance : 0.00416466;
      rise_capacitance_range (0.00350665, 0.00416466);
      fall_capacitance : 0.00405202;
      fall_capacitance_range (0.00349532, 0.00405202);
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "-0.0002417, -0.0730891, -0.20837", \
            "0.0449697, -0.0279785, -0.159818", \
            "0.165225, 0.0837725, -0.0540068" \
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
            "0.0566973, 0.124531, 0.252036", \
            "0.0111143, 0.0778125, 0.203245", \
            "-0.0672688, -0.00175147, 0.117161" \
          );
        }
      }
    }
  }
}
