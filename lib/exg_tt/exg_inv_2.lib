/* extraguard Liberty: exg_inv_2 at corner tt
   generator      scripts/char.tcl, ngspice-45, one session, one thread
   inputs         as at git 30b11d00f821 (their last commit):
                  layout/exg_inv_2.mag netlist/exg_inv_2.cdl lef/exg_inv_2.lef netlist/cells.tsv
                  scripts/cell.tcl mk/char.mk scripts/char.tcl scripts/liberty.tcl
                  scripts/library.tcl scripts/kit.tcl
   netlist        exg_inv_2_pex.spice (exg_inv_2)
   models         cornerMOSlv.lib mos_tt, 1.2 V, 25 C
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
    area : 36.288;
    cell_leakage_power : 123.542;
    leakage_power () {
      value : 83.2236;
      when : "!A&Y";
    }
    leakage_power () {
      value : 163.861;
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
            "0.019738, 0.0751415, 0.111029, 0.170281, 0.269433, 0.434668, 0.710076", \
            "0.0360902, 0.115263, 0.153558, 0.213832, 0.313268, 0.478713, 0.753972", \
            "0.0438716, 0.146804, 0.190639, 0.255014, 0.356436, 0.522234, 0.79789", \
            "0.0525779, 0.194302, 0.250373, 0.326715, 0.437581, 0.608471, 0.885381", \
            "0.0600959, 0.258908, 0.336684, 0.437677, 0.573994, 0.766258, 1.05628", \
            "0.0616061, 0.338805, 0.449734, 0.592246, 0.777511, 1.02187, 1.35888", \
            "0.04679, 0.428372, 0.585413, 0.789208, 1.05333, 1.39241, 1.83385" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0114638, 0.0859368, 0.138149, 0.2246, 0.369295, 0.610321, 1.01197", \
            "0.0269127, 0.0969314, 0.144812, 0.227635, 0.370112, 0.610292, 1.01253", \
            "0.0383092, 0.115364, 0.160666, 0.238748, 0.375898, 0.612638, 1.0127", \
            "0.0564098, 0.152199, 0.198279, 0.272997, 0.401404, 0.626814, 1.01839", \
            "0.0853465, 0.216161, 0.270244, 0.348767, 0.473827, 0.684375, 1.05378", \
            "0.132976, 0.318019, 0.390513, 0.486937, 0.624101, 0.834232, 1.181", \
            "0.215096, 0.475467, 0.578886, 0.711855, 0.8874, 1.12756, 1.48507" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0216102, 0.0789784, 0.115624, 0.176115, 0.277316, 0.446003, 0.727066", \
            "0.0419064, 0.124182, 0.164228, 0.226449, 0.328194, 0.49698, 0.778163", \
            "0.0541144, 0.159275, 0.205412, 0.272861, 0.377793, 0.547582, 0.828844", \
            "0.0717513, 0.214038, 0.272266, 0.352411, 0.468864, 0.646295, 0.930403", \
            "0.0971686, 0.294645, 0.37357, 0.477758, 0.620338, 0.822564, 1.12493", \
            "0.13437, 0.40861, 0.519385, 0.663257, 0.853047, 1.10752, 1.46177", \
            "0.190769, 0.568128, 0.723897, 0.926805, 1.19209, 1.53749, 1.99446" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0110947, 0.0824461, 0.132482, 0.21542, 0.354259, 0.585888, 0.971529", \
            "0.0256958, 0.096168, 0.141957, 0.220544, 0.356232, 0.586141, 0.971777", \
            "0.0367277, 0.115241, 0.160111, 0.235053, 0.365231, 0.59026, 0.972578", \
            "0.0544124, 0.151513, 0.198688, 0.272954, 0.397195, 0.611368, 0.982753", \
            "0.0828639, 0.213627, 0.269057, 0.349564, 0.474918, 0.681076, 1.03273", \
            "0.129781, 0.312849, 0.385882, 0.484223, 0.624685, 0.837391, 1.1807", \
            "0.21051, 0.467526, 0.570006, 0.702956, 0.880857, 1.12797, 1.4922" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00447103, 0.00556127, 0.00562153, 0.00565218, 0.00566677, 0.00567123, 0.00566811", \
            "0.00436806, 0.00501265, 0.00520431, 0.00535149, 0.00546542, 0.00554402, 0.00558799", \
            "0.00474571, 0.00487272, 0.00504548, 0.00521894, 0.00534796, 0.00545062, 0.00552871", \
            "0.00574115, 0.00503825, 0.00506629, 0.00516363, 0.00528454, 0.00537419, 0.00544169", \
            "0.00806239, 0.00607172, 0.0057752, 0.00558352, 0.00550538, 0.00550352, 0.00550181", \
            "0.0131283, 0.00916501, 0.00828303, 0.00748523, 0.0068343, 0.00637555, 0.00607574", \
            "0.023785, 0.0169646, 0.015066, 0.0131482, 0.0113184, 0.00971833, 0.00844496" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00341654, 0.00469499, 0.00475899, 0.0047944, 0.00481347, 0.00482262, 0.00482564", \
            "0.00311124, 0.00405556, 0.00428854, 0.00446784, 0.0046035, 0.0046908, 0.00474333", \
            "0.00343368, 0.00382926, 0.00406966, 0.00429312, 0.00445954, 0.00459542, 0.00468292", \
            "0.00436722, 0.00387302, 0.00398398, 0.00415873, 0.00434248, 0.00447228, 0.00459433", \
            "0.00662539, 0.00476208, 0.00454179, 0.00444414, 0.00445845, 0.00453896, 0.00458599", \
            "0.0116405, 0.00766199, 0.00684417, 0.00613735, 0.00559919, 0.00525607, 0.00507328", \
            "0.0222634, 0.0151745, 0.0133007, 0.0114593, 0.00975169, 0.00830318, 0.00719041" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00935095;
      rise_capacitance : 0.00946747;
      rise_capacitance_range (0.00830211, 0.0114836);
      fall_capacitance : 0.00923443;
      fall_capacitance_range (0.00805474, 0.0113135);
    }
  }
}
