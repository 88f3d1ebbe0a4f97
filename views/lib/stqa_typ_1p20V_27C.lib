/*
 Library stqa_typ_1p20V_27C: cell stqa_tspc_dff_1, characterised in ngspice by char/characterise.py.
 Corner typ: models cornerMOSlv.lib section mos_tt, 1.2 V, 27.0 C.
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
   Q lost with the clock stopped (Q 10 % of VDD away from its value): !CLK&!D&Q at 119.4 us; !CLK&D&Q at 119.4 us; CLK&!D&Q at 25.89 us; CLK&D&!Q at 158.1 us.
   A state that loses Q keeps its name; its value is the settled power with its inputs held.
 Generated 2026-12-17 23:37 UTC. Do not edit by hand: `make views` rewrites it.
*/
library (stqa_typ_1p20V_27C) {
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
      value : 238.313;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 238.313;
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
            "0.0637373, 0.0782224, 0.108209, 0.131996, 0.17549, 0.246906, 0.36614", \
            "0.0769483, 0.0914074, 0.121366, 0.145179, 0.188724, 0.260191, 0.379465", \
            "0.0952455, 0.109655, 0.139574, 0.163399, 0.206991, 0.278526, 0.397861", \
            "0.118355, 0.133535, 0.163976, 0.187788, 0.231351, 0.302903, 0.422281", \
            "0.147321, 0.164296, 0.195368, 0.219385, 0.263294, 0.334989, 0.454287", \
            "0.173696, 0.194931, 0.228744, 0.252801, 0.296215, 0.367732, 0.487448" \
          );
        }
        rise_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.019419, 0.03438, 0.0728658, 0.105978, 0.168072, 0.271197, 0.444039", \
            "0.0196202, 0.0346051, 0.0730199, 0.106092, 0.168156, 0.271268, 0.444108", \
            "0.020208, 0.0349683, 0.0731711, 0.106181, 0.168204, 0.271304, 0.444142", \
            "0.0234567, 0.0373854, 0.074338, 0.106823, 0.168361, 0.271327, 0.44415", \
            "0.0300496, 0.0423222, 0.0770738, 0.109071, 0.170001, 0.27231, 0.44445", \
            "0.0420557, 0.054065, 0.0837319, 0.112973, 0.172032, 0.273922, 0.445998" \
          );
        }
        cell_fall (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.113071, 0.126025, 0.151155, 0.170494, 0.205494, 0.26269, 0.35795", \
            "0.127269, 0.140215, 0.165337, 0.184668, 0.219662, 0.27686, 0.372134", \
            "0.144535, 0.157469, 0.182589, 0.201915, 0.236899, 0.294089, 0.389364", \
            "0.166969, 0.179954, 0.20511, 0.224441, 0.259417, 0.316594, 0.41186", \
            "0.197871, 0.210873, 0.236037, 0.25536, 0.290335, 0.3476, 0.442873", \
            "0.241577, 0.254737, 0.280011, 0.299363, 0.334313, 0.391401, 0.486546" \
          );
        }
        fall_transition (stqa_delay_6x7) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408");
          index_2 ("0.001, 0.005, 0.015, 0.0234, 0.039, 0.0648, 0.108");
          values ( \
            "0.0179196, 0.0291144, 0.0571538, 0.0813373, 0.12702, 0.203349, 0.331636", \
            "0.0179916, 0.029181, 0.057202, 0.0813728, 0.127041, 0.203357, 0.331639", \
            "0.0180562, 0.0292304, 0.0572309, 0.0813942, 0.127052, 0.203362, 0.33164", \
            "0.018289, 0.0293902, 0.0573045, 0.0814385, 0.127072, 0.203369, 0.331643", \
            "0.0184722, 0.0295695, 0.0573999, 0.0815551, 0.127266, 0.203588, 0.331844", \
            "0.0192406, 0.0301827, 0.0577826, 0.0817674, 0.127243, 0.203418, 0.331786" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.6408;
      capacitance : 0.00666508;
      rise_capacitance : 0.00663979;
      rise_capacitance_range (0.00623962, 0.00663979);
      fall_capacitance : 0.00669037;
      fall_capacitance_range (0.00556857, 0.00669037);
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 0.6408;
      capacitance : 0.00409805;
      rise_capacitance : 0.00408874;
      rise_capacitance_range (0.00359482, 0.00408874);
      fall_capacitance : 0.00410736;
      fall_capacitance_range (0.00307094, 0.00410736);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.0323267, 0.0881379, 0.15014", \
            "0.0203372, 0.078125, 0.132903", \
            "0.0297964, 0.116322, 0.162858" \
          );
        }
        fall_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "-0.0396689, -0.0771265, -0.0800059", \
            "-0.0726396, -0.105, -0.108269", \
            "-0.103284, -0.129372, -0.140405" \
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
            "0.00346289, -0.0257854, -0.05495", \
            "0.0425645, -0.00029297, -0.0328062", \
            "0.0863679, 0.0193594, -0.032126" \
          );
        }
        fall_constraint (stqa_constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.0610898, 0.108709, 0.162492", \
            "0.107106, 0.144727, 0.196269", \
            "0.166006, 0.187196, 0.238811" \
          );
        }
      }
    }
  }
}
