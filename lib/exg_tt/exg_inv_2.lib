/* extraguard Liberty: exg_inv_2 at corner tt
   generator      scripts/char.tcl (git 16a1678 (with uncommitted changes)), ngspice-45, one session, one thread
   netlist        exg_inv_2_pex.spice (exg_inv_2)
   models         cornerMOSlv.lib mos_tt, 1.2 V, 25 C
   table indices  as the kit twin sg13g2_inv_2 in sg13g2_stdcell_typ_1p20V_25C.lib
   input edge     driver-shaped: kit sg13g2_inv_2 (20 ps input ramp) loading Cd, copied onto the
                  pin by an ideal unity buffer; Cd set per index so the pin's 20-80 % time equals
                  the index (within 0.05 %)
   delay 50 %->50 %, transitions 20-80 % (slew_derate_from_library 1)
   time step      1/20 of the faster of input and output edge; window until output and pin settle to 0.1 %
   internal power energy (pJ) per output edge: VDD/2 (Q_VDD + Q_VSS) - C_load VDD dV_out / 2, static
                  current times the window taken out
   capacitance    per point, charge into the pin until it has made 80 % of its swing / (0.8 VDD);
                  rise_/fall_capacitance the mean over the 49 points, _range their min and max
   leakage (pW)   DC operating point per input state: VDD I(VDD) + the inputs' V I; cell_leakage_power
                  the mean over the states
   limits         max_capacitance, min_capacitance, max_transition as the kit twin's
*/
library (extraguard_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (extraguard_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : extraguard_tt;
  lu_table_template (exg_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  power_lut_template (exg_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  cell (exg_inv_2) {
    area : 39.9168;
    cell_leakage_power : 123.547;
    leakage_power () {
      value : 83.2273;
      when : "!A&Y";
    }
    leakage_power () {
      value : 163.866;
      when : "A&!Y";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0207332, 0.0758665, 0.111746, 0.170985, 0.270115, 0.435298, 0.710587", \
            "0.0381832, 0.116094, 0.154329, 0.214587, 0.314026, 0.479325, 0.754683", \
            "0.0467145, 0.14777, 0.191509, 0.255818, 0.357213, 0.523018, 0.798462", \
            "0.0564642, 0.195566, 0.251404, 0.327594, 0.438431, 0.609289, 0.886197", \
            "0.0654132, 0.26071, 0.338087, 0.438802, 0.574933, 0.767208, 1.05719", \
            "0.0687892, 0.341331, 0.451721, 0.593807, 0.778737, 1.0229, 1.35992", \
            "0.056364, 0.431977, 0.588226, 0.791422, 1.05506, 1.39379, 1.83498" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0123829, 0.0869678, 0.139138, 0.225502, 0.370127, 0.611166, 1.0129", \
            "0.0282406, 0.0979183, 0.145832, 0.228573, 0.371021, 0.611286, 1.01289", \
            "0.0401165, 0.116251, 0.161704, 0.239817, 0.376988, 0.613335, 1.01324", \
            "0.0589556, 0.153155, 0.199166, 0.273908, 0.402524, 0.628, 1.0189", \
            "0.0889312, 0.217409, 0.271304, 0.349762, 0.474794, 0.68589, 1.0551", \
            "0.137887, 0.319626, 0.391837, 0.487964, 0.625058, 0.835208, 1.18278", \
            "0.221602, 0.47779, 0.580735, 0.713291, 0.888598, 1.12869, 1.48603" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0226812, 0.0797087, 0.116348, 0.176834, 0.27805, 0.446707, 0.727781", \
            "0.0439872, 0.12503, 0.165004, 0.227192, 0.32893, 0.497694, 0.778815", \
            "0.0569077, 0.16028, 0.206283, 0.273648, 0.378539, 0.54832, 0.829547", \
            "0.0755675, 0.215342, 0.273335, 0.353325, 0.469662, 0.647035, 0.931128", \
            "0.102396, 0.29644, 0.375002, 0.478918, 0.621305, 0.823416, 1.1257", \
            "0.141465, 0.411118, 0.52136, 0.664811, 0.854299, 1.10856, 1.46267", \
            "0.200257, 0.571649, 0.72667, 0.928995, 1.19382, 1.53885, 1.99558" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0120145, 0.083404, 0.133425, 0.216337, 0.355208, 0.586662, 0.972419", \
            "0.0270548, 0.0970618, 0.142911, 0.221454, 0.357116, 0.587038, 0.972441", \
            "0.0385341, 0.116145, 0.160985, 0.236048, 0.366245, 0.591038, 0.973383", \
            "0.0569473, 0.152533, 0.199621, 0.273874, 0.3983, 0.612437, 0.983661", \
            "0.0864132, 0.214875, 0.270121, 0.350473, 0.475839, 0.682004, 1.03385", \
            "0.134715, 0.314492, 0.387198, 0.485324, 0.625719, 0.838356, 1.18164", \
            "0.217186, 0.469943, 0.571782, 0.704416, 0.88204, 1.12898, 1.49321" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00457711, 0.00560146, 0.0056689, 0.00568781, 0.00572381, 0.00570791, 0.00574641", \
            "0.00441152, 0.00506409, 0.0052565, 0.00540895, 0.00552612, 0.00560982, 0.00565198", \
            "0.00476643, 0.0049108, 0.00509808, 0.00527488, 0.00542497, 0.00553482, 0.00560579", \
            "0.00573045, 0.00507802, 0.00509903, 0.00521495, 0.00532653, 0.00544072, 0.00553905", \
            "0.00800905, 0.00609813, 0.00581275, 0.00561451, 0.00553392, 0.00553771, 0.00557377", \
            "0.0130193, 0.00918165, 0.00830309, 0.00752222, 0.00686205, 0.00642031, 0.00611839", \
            "0.0236096, 0.0169518, 0.0150693, 0.0131634, 0.0113412, 0.00974488, 0.00849172" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0043617, 0.00555923, 0.00562399, 0.0056532, 0.00567132, 0.00569639, 0.00568379", \
            "0.0039838, 0.00492016, 0.00515408, 0.00534281, 0.00547383, 0.00555971, 0.00562196", \
            "0.00428084, 0.00469295, 0.00493714, 0.00516842, 0.00535256, 0.0054738, 0.00555522", \
            "0.0051792, 0.00473366, 0.00484378, 0.00502809, 0.00519399, 0.0053489, 0.00546426", \
            "0.00738686, 0.0056143, 0.00540037, 0.00529851, 0.00532941, 0.00538075, 0.00551978", \
            "0.0123372, 0.00849908, 0.00769221, 0.0069945, 0.00644782, 0.0060964, 0.00589364", \
            "0.0228859, 0.015984, 0.0141313, 0.012297, 0.0105942, 0.00914219, 0.00807947" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0106349;
      rise_capacitance : 0.0107513;
      rise_capacitance_range (0.00957467, 0.0127774);
      fall_capacitance : 0.0105184;
      fall_capacitance_range (0.0093474, 0.0126073);
    }
  }
}
