/* extraguard Liberty: exg_inv_2 at corner ss
   generator      scripts/char.tcl (git 2a25157 (with uncommitted changes)), ngspice-45, one session, one thread
   netlist        exg_inv_2_pex.spice (exg_inv_2)
   models         cornerMOSlv.lib mos_ss, 1.08 V, 125 C
   table indices  as the kit twin sg13g2_inv_2 in sg13g2_stdcell_slow_1p08V_125C.lib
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
library (extraguard_ss) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (extraguard_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : extraguard_ss;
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
    cell_leakage_power : 674.634;
    leakage_power () {
      value : 204.214;
      when : "!A&Y";
    }
    leakage_power () {
      value : 1145.05;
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
            "0.0284518, 0.113095, 0.169198, 0.261924, 0.417168, 0.675909, 1.10715", \
            "0.0538592, 0.157148, 0.214192, 0.307263, 0.462671, 0.721519, 1.15283", \
            "0.0682586, 0.196558, 0.257262, 0.352046, 0.507897, 0.766833, 1.19818", \
            "0.0861726, 0.261406, 0.333457, 0.437028, 0.597534, 0.857771, 1.28929", \
            "0.105355, 0.357535, 0.453824, 0.581911, 0.763092, 1.03566, 1.4714", \
            "0.120661, 0.486908, 0.625733, 0.802507, 1.03505, 1.35384, 1.82097", \
            "0.120758, 0.645421, 0.850127, 1.1085, 1.43739, 1.86066, 2.42719" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0168799, 0.133958, 0.214434, 0.347545, 0.570425, 0.941891, 1.561", \
            "0.0335573, 0.139803, 0.217079, 0.348314, 0.570529, 0.94189, 1.56099", \
            "0.0484131, 0.154867, 0.227595, 0.353797, 0.572381, 0.942195, 1.56101", \
            "0.0729064, 0.192273, 0.260854, 0.378535, 0.586303, 0.947462, 1.56208", \
            "0.111409, 0.26607, 0.337082, 0.449864, 0.64298, 0.982534, 1.57728", \
            "0.172083, 0.393523, 0.480072, 0.602668, 0.792594, 1.10935, 1.66336", \
            "0.270889, 0.598403, 0.719955, 0.876506, 1.09271, 1.41557, 1.9386" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.032444, 0.126426, 0.188368, 0.290733, 0.462104, 0.747713, 1.22372", \
            "0.0617778, 0.176703, 0.240103, 0.342975, 0.514537, 0.800258, 1.27634", \
            "0.0810845, 0.22091, 0.2889, 0.394358, 0.566682, 0.852493, 1.32859", \
            "0.109431, 0.294472, 0.374567, 0.490513, 0.669406, 0.957423, 1.43375", \
            "0.149864, 0.40861, 0.512516, 0.653788, 0.856251, 1.16066, 1.64373", \
            "0.207771, 0.576771, 0.721351, 0.909947, 1.16421, 1.51906, 2.04134", \
            "0.293078, 0.816975, 1.02497, 1.29169, 1.63899, 2.09723, 2.72445" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0175987, 0.139902, 0.224142, 0.36348, 0.596791, 0.985644, 1.63373", \
            "0.0339967, 0.147839, 0.22822, 0.364916, 0.597041, 0.985652, 1.63373", \
            "0.0483509, 0.164993, 0.241492, 0.372779, 0.600272, 0.986353, 1.63377", \
            "0.0723128, 0.203815, 0.278354, 0.402914, 0.619475, 0.995005, 1.63602", \
            "0.110373, 0.277272, 0.356543, 0.480332, 0.686488, 1.04139, 1.65942", \
            "0.170368, 0.402701, 0.497672, 0.634327, 0.844481, 1.1861, 1.76854", \
            "0.267763, 0.605, 0.733721, 0.904266, 1.14472, 1.50329, 2.07337" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00387296, 0.00453836, 0.00454399, 0.00454067, 0.00453193, 0.00452334, 0.00456292", \
            "0.00345585, 0.00418156, 0.00429981, 0.0043832, 0.00444644, 0.00448529, 0.00449533", \
            "0.00349222, 0.00399285, 0.00416891, 0.00429155, 0.00436367, 0.00443312, 0.0044638", \
            "0.00374934, 0.00387002, 0.0040248, 0.00413656, 0.0042548, 0.00434513, 0.00441119", \
            "0.00448359, 0.00399784, 0.00400596, 0.00409618, 0.00420253, 0.00430987, 0.00440218", \
            "0.00624165, 0.00477968, 0.00455714, 0.00440984, 0.00432919, 0.00436285, 0.00436677", \
            "0.0101607, 0.00713215, 0.00646234, 0.00585398, 0.00535065, 0.00498856, 0.00480907" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00380113, 0.00457709, 0.00460019, 0.0046064, 0.00460672, 0.00458103, 0.00457547", \
            "0.00322548, 0.00414669, 0.00430136, 0.00440302, 0.00447707, 0.0045258, 0.00454358", \
            "0.00323801, 0.00393938, 0.00413692, 0.00429276, 0.00440387, 0.00446031, 0.00452197", \
            "0.00348883, 0.00374282, 0.00393772, 0.00409397, 0.00424263, 0.0043513, 0.0044926", \
            "0.00423251, 0.00382412, 0.00388765, 0.00398797, 0.00412077, 0.00431795, 0.00434551", \
            "0.00601663, 0.00462078, 0.0044212, 0.00428617, 0.00425071, 0.00427529, 0.00433151", \
            "0.00998126, 0.00708582, 0.00643004, 0.00581049, 0.00534748, 0.00495717, 0.00485429" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00995291;
      rise_capacitance : 0.0100483;
      rise_capacitance_range (0.00886088, 0.0122916);
      fall_capacitance : 0.00985752;
      fall_capacitance_range (0.00870299, 0.0121295);
    }
  }
}
