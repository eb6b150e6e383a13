/* extraguard Liberty: exg_inv_2 at corner sf
   generator      scripts/char.tcl, ngspice-45, one session, one thread
   inputs         as at git 30b11d00f821 (their last commit):
                  layout/exg_inv_2.mag netlist/exg_inv_2.cdl lef/exg_inv_2.lef netlist/cells.tsv
                  scripts/cell.tcl mk/char.mk scripts/char.tcl scripts/liberty.tcl
                  scripts/library.tcl scripts/kit.tcl
   netlist        exg_inv_2_pex.spice (exg_inv_2)
   models         cornerMOSlv.lib mos_sf, 1.2 V, 25 C
   table indices  as the kit twin sg13g2_inv_2 in sg13g2_stdcell_typ_1p20V_25C.lib
   input edge     driver-shaped: kit sg13g2_inv_2 (20 ps input ramp) loading Cd, copied onto the
                  pin by an ideal unity buffer; Cd set per index so the pin's 20-80 % time equals
                  the index (within 0.05 %)
   delay 50 %->50 %, transitions 20-80 % (slew_derate_from_library 1)
   time step      1/20 of the faster of input and output edge; window until output and pin settle to 0.1 %
   internal power energy (pJ) per output edge, on the kit's convention: the mean of the supply side
                  (VDD and the side inputs held high: VDD x the charge they give) and the ground side
                  (VSS and the side inputs held low: VDD x the charge they take), less C_load VDD dV_out / 2;
                  the static currents of the states before and after the edge taken out. By charge
                  conservation: the supply side's energy + VDD Q_pin / 2, less C_load VDD^2 on an output
                  rise (measured on the kit's nand2_2, a21oi_1, xor2_1 netlists against the kit's tables)
   side inputs    a timing and internal_power group per sensitizing state of the other inputs
                  (when, sdf_cond), and an unconditioned group whose every entry is the largest
                  of the states' (non_unate where the states' senses differ); one state: one group
   capacitance    per point, charge into the pin until it has made 80 % of its swing / (0.8 VDD);
                  rise_/fall_capacitance the mean over the points of every arc and state from the
                  pin, _range their min and max
   leakage (pW)   DC operating point per input state: VDD I(VDD) + the inputs' V I; cell_leakage_power
                  the mean over the states
   limits         max_capacitance, min_capacitance, max_transition as the kit twin's
*/
library (extraguard_sf) {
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
  operating_conditions (extraguard_sf) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : extraguard_sf;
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
    area : 36.288;
    cell_leakage_power : 264.212;
    leakage_power () {
      value : 100.92;
      when : "!A&Y";
    }
    leakage_power () {
      value : 427.504;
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
            "0.0180722, 0.067202, 0.0989164, 0.151291, 0.238936, 0.384887, 0.628286", \
            "0.0310316, 0.104809, 0.139106, 0.192599, 0.280535, 0.426672, 0.670271", \
            "0.0353323, 0.133262, 0.173343, 0.231219, 0.321385, 0.468079, 0.711781", \
            "0.0370261, 0.174018, 0.226659, 0.296999, 0.397185, 0.549522, 0.794743", \
            "0.0305138, 0.224633, 0.299229, 0.394707, 0.521209, 0.696119, 0.955654", \
            "0.0040032, 0.276418, 0.384297, 0.521586, 0.697846, 0.926326, 1.23505", \
            "-0.06677, 0.309767, 0.46364, 0.662288, 0.917946, 1.24218, 1.6577" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.010558, 0.0763909, 0.122725, 0.19936, 0.327715, 0.54206, 0.898912", \
            "0.0260845, 0.0880177, 0.12992, 0.202718, 0.328953, 0.542253, 0.898684", \
            "0.0374406, 0.106912, 0.146453, 0.214706, 0.335255, 0.544162, 0.899148", \
            "0.0554072, 0.144247, 0.185198, 0.25028, 0.362262, 0.560018, 0.90503", \
            "0.0840567, 0.208597, 0.257803, 0.327711, 0.437222, 0.620578, 0.94395", \
            "0.131149, 0.310128, 0.37818, 0.466855, 0.589527, 0.774644, 1.07693", \
            "0.212236, 0.466522, 0.565549, 0.691909, 0.854294, 1.07281, 1.3891" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0233914, 0.0879304, 0.129347, 0.197676, 0.31199, 0.502472, 0.819894", \
            "0.0470253, 0.135556, 0.179978, 0.249735, 0.364499, 0.555094, 0.87262", \
            "0.062673, 0.173887, 0.224189, 0.298732, 0.416089, 0.607388, 0.924975", \
            "0.0872935, 0.23549, 0.297764, 0.384654, 0.512734, 0.710493, 1.03007", \
            "0.126751, 0.330013, 0.412904, 0.523697, 0.677444, 0.89867, 1.23425", \
            "0.192, 0.471933, 0.586598, 0.736998, 0.937791, 1.21062, 1.59613", \
            "0.304451, 0.687666, 0.847188, 1.05652, 1.33263, 1.6962, 2.18375" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0119225, 0.0917302, 0.147536, 0.239922, 0.394738, 0.652644, 1.08262", \
            "0.0266026, 0.104406, 0.155864, 0.244132, 0.396169, 0.652971, 1.08272", \
            "0.0376635, 0.123251, 0.173271, 0.257448, 0.40394, 0.655911, 1.08332", \
            "0.0554138, 0.1596, 0.211547, 0.294249, 0.433525, 0.674461, 1.09144", \
            "0.0839915, 0.221872, 0.282062, 0.370382, 0.509791, 0.740241, 1.13584", \
            "0.131136, 0.321489, 0.399146, 0.505384, 0.659324, 0.894768, 1.27749", \
            "0.212394, 0.476782, 0.58389, 0.724713, 0.915979, 1.18463, 1.58672" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00467145, 0.0056863, 0.00573449, 0.00575599, 0.00576341, 0.00576356, 0.00575499", \
            "0.00457271, 0.00518499, 0.00535889, 0.00548427, 0.0055763, 0.00564469, 0.00567959", \
            "0.00495034, 0.00506237, 0.00522033, 0.00537587, 0.00548402, 0.0055561, 0.00562314", \
            "0.00594213, 0.00523868, 0.00525942, 0.0053428, 0.00544684, 0.0055189, 0.00553906", \
            "0.00825027, 0.00627694, 0.00597812, 0.00578114, 0.00569086, 0.00567131, 0.00565886", \
            "0.0132849, 0.00936787, 0.00849038, 0.00769324, 0.00703697, 0.00656731, 0.0062615", \
            "0.0238701, 0.0171368, 0.0152587, 0.0133553, 0.011532, 0.00992945, 0.00864559" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00317669, 0.00457806, 0.0046612, 0.00470941, 0.00473714, 0.00475148, 0.00475856", \
            "0.0029042, 0.00385747, 0.00411844, 0.00433293, 0.00449205, 0.00459692, 0.00466215", \
            "0.00324693, 0.00361507, 0.00387261, 0.0041219, 0.00432505, 0.00448494, 0.00459061", \
            "0.00421937, 0.00367513, 0.00378165, 0.00396609, 0.00417165, 0.00433481, 0.00448845", \
            "0.00655567, 0.00462461, 0.00438458, 0.0042706, 0.00428326, 0.0043787, 0.00443698", \
            "0.0117252, 0.0076569, 0.00680677, 0.00606561, 0.0054937, 0.00512936, 0.0049423", \
            "0.0226582, 0.0154592, 0.0135339, 0.0116338, 0.00986001, 0.00834598, 0.00717696" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00939256;
      rise_capacitance : 0.00943679;
      rise_capacitance_range (0.00828844, 0.0115397);
      fall_capacitance : 0.00934832;
      fall_capacitance_range (0.00807953, 0.0113558);
    }
  }
}
