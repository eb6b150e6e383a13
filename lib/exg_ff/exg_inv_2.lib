/* extraguard Liberty: exg_inv_2 at corner ff
   generator      scripts/char.tcl (git 2a25157 (with uncommitted changes)), ngspice-45, one session, one thread
   netlist        exg_inv_2_pex.spice (exg_inv_2)
   models         cornerMOSlv.lib mos_ff, 1.32 V, -40 C
   table indices  as the kit twin sg13g2_inv_2 in sg13g2_stdcell_fast_1p32V_m40C.lib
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
library (extraguard_ff) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (extraguard_ff) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : extraguard_ff;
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
    cell_leakage_power : 208.856;
    leakage_power () {
      value : 181.954;
      when : "!A&Y";
    }
    leakage_power () {
      value : 235.759;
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
            "0.0150175, 0.0519752, 0.0748962, 0.112676, 0.175865, 0.281135, 0.45656", \
            "0.0253994, 0.0857737, 0.113118, 0.153787, 0.218273, 0.323903, 0.49942", \
            "0.0297672, 0.108275, 0.141712, 0.188365, 0.257568, 0.365664, 0.541876", \
            "0.0339386, 0.139163, 0.183294, 0.24229, 0.324174, 0.442767, 0.625069", \
            "0.0355709, 0.177763, 0.237951, 0.317532, 0.424005, 0.568694, 0.774165", \
            "0.0297066, 0.221517, 0.303788, 0.412976, 0.558446, 0.750727, 1.00856", \
            "0.006287, 0.263209, 0.375158, 0.524652, 0.724623, 0.989142, 1.33749" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00979288, 0.0565255, 0.0899467, 0.1456, 0.23895, 0.394554, 0.653894", \
            "0.023138, 0.0726618, 0.102597, 0.153687, 0.242851, 0.395783, 0.654086", \
            "0.0325526, 0.0911632, 0.121485, 0.170786, 0.255512, 0.402891, 0.656746", \
            "0.0480036, 0.123417, 0.15778, 0.209006, 0.291455, 0.430958, 0.673677", \
            "0.0738463, 0.174961, 0.218641, 0.278903, 0.367357, 0.505491, 0.735919", \
            "0.11838, 0.256091, 0.314365, 0.392824, 0.500944, 0.654618, 0.888084", \
            "0.199109, 0.385307, 0.465082, 0.571161, 0.713922, 0.907261, 1.17719" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0166747, 0.0560895, 0.0803648, 0.120348, 0.187212, 0.2986, 0.484218", \
            "0.0311747, 0.0934797, 0.122533, 0.165848, 0.234334, 0.346164, 0.531851", \
            "0.0398244, 0.119529, 0.154551, 0.203997, 0.277692, 0.392528, 0.579128", \
            "0.0526091, 0.158169, 0.203466, 0.264907, 0.351372, 0.47754, 0.671374", \
            "0.0715543, 0.213257, 0.273969, 0.355195, 0.465453, 0.617551, 0.835763", \
            "0.100223, 0.290953, 0.373118, 0.482881, 0.630581, 0.8286, 1.09828", \
            "0.145809, 0.401281, 0.51276, 0.661756, 0.862241, 1.12968, 1.48641" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00957838, 0.0569989, 0.0906253, 0.146711, 0.24084, 0.397763, 0.659305", \
            "0.0224649, 0.0738149, 0.104559, 0.156225, 0.245808, 0.399507, 0.659625", \
            "0.0317562, 0.0920013, 0.123567, 0.174276, 0.260103, 0.408248, 0.663262", \
            "0.0471473, 0.123379, 0.159066, 0.212437, 0.29746, 0.439388, 0.683593", \
            "0.0729535, 0.173953, 0.218452, 0.280881, 0.372985, 0.516027, 0.751197", \
            "0.117489, 0.254119, 0.312568, 0.392073, 0.503238, 0.663094, 0.905535", \
            "0.198211, 0.383597, 0.462377, 0.567866, 0.711919, 0.909863, 1.18928" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00549489, 0.00679646, 0.0069256, 0.00700726, 0.00704369, 0.00707052, 0.00708378", \
            "0.0063816, 0.00634024, 0.00651631, 0.00668745, 0.00683876, 0.00694608, 0.00701869", \
            "0.00796285, 0.00675418, 0.00672836, 0.00676862, 0.00685831, 0.00696406, 0.00702342", \
            "0.0115519, 0.00852811, 0.00801215, 0.00765226, 0.00741542, 0.00731407, 0.00726332", \
            "0.0192828, 0.0136108, 0.0122036, 0.0108916, 0.0098038, 0.00895672, 0.00838547", \
            "0.0353886, 0.0261037, 0.0232152, 0.0202159, 0.0172881, 0.0146625, 0.0125417", \
            "0.0683313, 0.0545499, 0.0494692, 0.0436864, 0.0374699, 0.0312819, 0.0255562" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00499364, 0.00658536, 0.00673168, 0.00682661, 0.00688458, 0.00692666, 0.00694988", \
            "0.00558335, 0.00589205, 0.00615638, 0.00640127, 0.00659911, 0.00674157, 0.00683501", \
            "0.00706869, 0.00612838, 0.00621353, 0.00636959, 0.00654133, 0.0067075, 0.00680091", \
            "0.01059, 0.00763334, 0.00723702, 0.0070057, 0.00691453, 0.00693332, 0.00693144", \
            "0.0183279, 0.0123104, 0.0109796, 0.00982054, 0.00891055, 0.00827947, 0.00787413", \
            "0.0345671, 0.0243302, 0.0213279, 0.0183634, 0.0156123, 0.0132809, 0.0114205", \
            "0.067877, 0.0524814, 0.0468903, 0.040714, 0.0343926, 0.0284076, 0.0231167" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.011397;
      rise_capacitance : 0.0115081;
      rise_capacitance_range (0.0100904, 0.0132987);
      fall_capacitance : 0.0112859;
      fall_capacitance_range (0.00977283, 0.0131262);
    }
  }
}
