/* extraguard Liberty: exg_inv_2 at corner fs
   generator      scripts/char.tcl (git fd1eeb6 (with uncommitted changes)), ngspice-45, one session, one thread
   netlist        exg_inv_2_pex.spice (exg_inv_2)
   models         cornerMOSlv.lib mos_fs, 1.2 V, 25 C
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
library (extraguard_fs) {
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
  operating_conditions (extraguard_fs) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : extraguard_fs;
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
    cell_leakage_power : 109.065;
    leakage_power () {
      value : 117.403;
      when : "!A&Y";
    }
    leakage_power () {
      value : 100.726;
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
            "0.0224959, 0.0837182, 0.123619, 0.189474, 0.299662, 0.48326, 0.78923", \
            "0.0435283, 0.126878, 0.16902, 0.235839, 0.34633, 0.530058, 0.836111", \
            "0.0557371, 0.161913, 0.209389, 0.280067, 0.392357, 0.57653, 0.882666", \
            "0.0728655, 0.216864, 0.276215, 0.358448, 0.479812, 0.668672, 0.97608", \
            "0.0965552, 0.296715, 0.377394, 0.483754, 0.629783, 0.839328, 1.15899", \
            "0.129301, 0.40702, 0.520682, 0.668144, 0.862274, 1.12256, 1.48795", \
            "0.17549, 0.556785, 0.716437, 0.925071, 1.19763, 1.55158, 2.01913" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0133469, 0.0959243, 0.153512, 0.248825, 0.408429, 0.674435, 1.11778", \
            "0.0291138, 0.106433, 0.159843, 0.251652, 0.409215, 0.674536, 1.11777", \
            "0.0410337, 0.124428, 0.175335, 0.262454, 0.414796, 0.676379, 1.11806", \
            "0.0599742, 0.160947, 0.212309, 0.295771, 0.439462, 0.690147, 1.1232", \
            "0.0901478, 0.224986, 0.283557, 0.370481, 0.509969, 0.74621, 1.15771", \
            "0.139508, 0.327622, 0.404309, 0.508151, 0.658496, 0.892241, 1.28209", \
            "0.223943, 0.486537, 0.593719, 0.733839, 0.921428, 1.18418, 1.5809" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0209765, 0.0724461, 0.10539, 0.159794, 0.250848, 0.402583, 0.655462", \
            "0.0388662, 0.114885, 0.151442, 0.207809, 0.299509, 0.451358, 0.704272", \
            "0.0482841, 0.146721, 0.189414, 0.251224, 0.346501, 0.49967, 0.752767", \
            "0.0598504, 0.194753, 0.24948, 0.324073, 0.431283, 0.592899, 0.849596", \
            "0.0724003, 0.26168, 0.336948, 0.435468, 0.568926, 0.756059, 1.03249", \
            "0.0829118, 0.34795, 0.454981, 0.592969, 0.773516, 1.01284, 1.34221", \
            "0.084607, 0.45151, 0.603316, 0.800379, 1.05618, 1.38616, 1.8183" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0112856, 0.0761693, 0.12174, 0.197346, 0.324006, 0.53511, 0.88695", \
            "0.0261896, 0.0905029, 0.132087, 0.203229, 0.326367, 0.535645, 0.886992", \
            "0.0375927, 0.109619, 0.150527, 0.218608, 0.336454, 0.540386, 0.888288", \
            "0.0558567, 0.145771, 0.189111, 0.256967, 0.369844, 0.563693, 0.900238", \
            "0.085049, 0.207572, 0.259061, 0.33323, 0.448179, 0.635373, 0.954036", \
            "0.132831, 0.306677, 0.375293, 0.467082, 0.597092, 0.79259, 1.1049", \
            "0.21433, 0.460815, 0.558466, 0.684797, 0.851773, 1.08115, 1.4166" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00437125, 0.00547259, 0.00555192, 0.00558252, 0.00562242, 0.00561351, 0.00565094", \
            "0.00419535, 0.0048832, 0.00509606, 0.0052693, 0.00540283, 0.00549809, 0.00554891", \
            "0.00454412, 0.00471069, 0.00491261, 0.00511019, 0.00528104, 0.00540814, 0.00549239", \
            "0.00549589, 0.00486075, 0.00489218, 0.00502135, 0.00515602, 0.00529289, 0.00540965", \
            "0.00774885, 0.00586086, 0.00558263, 0.00539549, 0.00533221, 0.00535792, 0.00541962", \
            "0.0127087, 0.00890111, 0.00803439, 0.0072656, 0.00662232, 0.00619843, 0.00592281", \
            "0.0231985, 0.0165807, 0.0147141, 0.0128278, 0.0110302, 0.00946069, 0.00823499" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00459323, 0.00566986, 0.00571889, 0.00573653, 0.00574804, 0.00577168, 0.00575291", \
            "0.00418907, 0.00510176, 0.00530747, 0.00547018, 0.00558121, 0.0056517, 0.00570494", \
            "0.00445866, 0.00489131, 0.00511722, 0.00532264, 0.00548136, 0.00558176, 0.00564805", \
            "0.00530056, 0.00491514, 0.00502697, 0.00520051, 0.00537368, 0.00547589, 0.00562629", \
            "0.0073908, 0.005716, 0.00552694, 0.00544246, 0.0054772, 0.00556155, 0.00564013", \
            "0.0121051, 0.00840749, 0.00764917, 0.00700137, 0.00649972, 0.00617694, 0.00598554", \
            "0.0221831, 0.0154579, 0.0136879, 0.0119477, 0.0103425, 0.0089876, 0.00800866" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0105962;
      rise_capacitance : 0.0107831;
      rise_capacitance_range (0.00958348, 0.012724);
      fall_capacitance : 0.0104093;
      fall_capacitance_range (0.00930741, 0.01257);
    }
  }
}
