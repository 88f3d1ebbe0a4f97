/*
 Library stqa_typ_1p20V_27C: cell stqa_tspc_dff_1, characterised in ngspice by char/characterise.py.
 Corner typ: models cornerMOSlv.lib section mos_tt, 1.2 V, 27.0 C.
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
   Q lost with the clock stopped (Q 10 % of VDD away from its value): !CLK&!D&Q at 119.4 us; !CLK&D&Q at 119.4 us; CLK&!D&Q at 25.44 us; CLK&D&!Q at 158.1 us.
   A state that loses Q keeps its name; its value is the settled power with its inputs held.
 Generated 2026-12-18 10:44 UTC. Do not edit by hand: `make views` rewrites it.
*/
library (stqa_typ_1p20V_27C) {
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
      value : 179426;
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
     Q lost with the clock stopped (Q 10 % of VDD away from its value): !CLK&Q at 161.2 us; CLK&!Q at 471 us.
     A state that loses Q keeps its name; its value is the settled power with its inputs held.
   Generated 2026-12-18 10:46 UTC. Do not edit by hand: `make views` rewrites it.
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
}
