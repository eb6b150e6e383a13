/* extraguard Liberty: exg_inv_2 at corner fs
   generator      scripts/char.tcl, ngspice-45, one session, one thread
   inputs         as at git 30b11d00f821 (their last commit):
                  layout/exg_inv_2.mag netlist/exg_inv_2.cdl lef/exg_inv_2.lef netlist/cells.tsv
                  scripts/cell.tcl mk/char.mk scripts/char.tcl scripts/liberty.tcl
                  scripts/library.tcl scripts/kit.tcl
   netlist        exg_inv_2_pex.spice (exg_inv_2)
   models         cornerMOSlv.lib mos_fs, 1.2 V, 25 C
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
    area : 36.288;
    cell_leakage_power : 109.06;
    leakage_power () {
      value : 117.401;
      when : "!A&Y";
    }
    leakage_power () {
      value : 100.72;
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
            "0.0214121, 0.0829262, 0.12284, 0.188693, 0.298881, 0.482559, 0.788531", \
            "0.0413659, 0.125968, 0.168169, 0.235001, 0.34555, 0.52931, 0.835431", \
            "0.0528245, 0.160874, 0.208445, 0.279187, 0.391504, 0.575663, 0.881826", \
            "0.0689003, 0.215531, 0.275112, 0.357493, 0.478874, 0.667757, 0.975159", \
            "0.0911536, 0.294874, 0.375934, 0.48256, 0.628769, 0.838312, 1.15802", \
            "0.122014, 0.404427, 0.518634, 0.666508, 0.860978, 1.12147, 1.48679", \
            "0.1658, 0.55313, 0.713539, 0.922806, 1.19582, 1.55013, 2.01793" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0123206, 0.0948198, 0.15241, 0.247745, 0.407443, 0.673347, 1.11711", \
            "0.0277008, 0.105356, 0.158724, 0.25053, 0.408161, 0.673698, 1.11702", \
            "0.0391361, 0.123383, 0.174124, 0.261273, 0.413619, 0.675397, 1.11749", \
            "0.057343, 0.159856, 0.211285, 0.294693, 0.43819, 0.688957, 1.12232", \
            "0.0864914, 0.223765, 0.282499, 0.369491, 0.508969, 0.744698, 1.15627", \
            "0.134445, 0.325956, 0.402908, 0.506975, 0.657343, 0.891237, 1.27997", \
            "0.217224, 0.484212, 0.591885, 0.732304, 0.920099, 1.18309, 1.57973" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.019987, 0.071791, 0.104741, 0.159134, 0.250224, 0.401956, 0.654902", \
            "0.0368584, 0.114104, 0.150737, 0.207137, 0.298845, 0.450765, 0.703682", \
            "0.0455562, 0.145782, 0.188609, 0.250503, 0.345824, 0.499008, 0.752214", \
            "0.0561011, 0.193522, 0.24848, 0.323226, 0.430539, 0.592206, 0.848929", \
            "0.0672454, 0.259945, 0.3356, 0.434381, 0.568025, 0.755274, 1.03174", \
            "0.075882, 0.345485, 0.453041, 0.591476, 0.772319, 1.01187, 1.34137", \
            "0.075193, 0.448016, 0.600614, 0.798223, 1.05452, 1.38486, 1.81723" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0104382, 0.0752907, 0.120881, 0.196452, 0.323232, 0.534276, 0.88645", \
            "0.0249076, 0.0897043, 0.131211, 0.202326, 0.325613, 0.535006, 0.886488", \
            "0.0358701, 0.108818, 0.149668, 0.217665, 0.335549, 0.539578, 0.887808", \
            "0.0534134, 0.144824, 0.188279, 0.256158, 0.368846, 0.562739, 0.89962", \
            "0.081583, 0.206497, 0.258045, 0.332401, 0.447318, 0.634565, 0.953028", \
            "0.128006, 0.305106, 0.374101, 0.466006, 0.596133, 0.7917, 1.10407", \
            "0.207708, 0.458591, 0.556788, 0.683444, 0.850657, 1.0802, 1.41569" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00426355, 0.00543263, 0.00550621, 0.00554704, 0.00556844, 0.00557796, 0.00557908", \
            "0.00415146, 0.00483144, 0.00504295, 0.00521465, 0.00534771, 0.00543774, 0.00549116", \
            "0.00452296, 0.00467171, 0.00486115, 0.00505282, 0.00520798, 0.00533613, 0.00542593", \
            "0.00550606, 0.00482125, 0.00485847, 0.00497131, 0.00511195, 0.00522466, 0.00533097", \
            "0.00780194, 0.00583378, 0.00554487, 0.00536443, 0.00530219, 0.00532038, 0.00533772", \
            "0.0128177, 0.00888446, 0.00801309, 0.00722913, 0.00659376, 0.00615428, 0.00588364", \
            "0.0233738, 0.0165927, 0.0147096, 0.0128119, 0.0110067, 0.00943331, 0.00818948" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00364954, 0.00480533, 0.00485308, 0.00487786, 0.00489004, 0.00489418, 0.00489303", \
            "0.00331506, 0.00423792, 0.00444403, 0.00459281, 0.00470735, 0.0047796, 0.00482198", \
            "0.00360987, 0.00402836, 0.0042494, 0.00444832, 0.00458455, 0.0046958, 0.00476884", \
            "0.00448586, 0.00405428, 0.00416814, 0.00433057, 0.00449382, 0.00460355, 0.00468573", \
            "0.00662613, 0.00486299, 0.00466857, 0.00458836, 0.00460593, 0.00467539, 0.00472059", \
            "0.0114046, 0.00756914, 0.00679988, 0.0061441, 0.00565111, 0.00533857, 0.00516607", \
            "0.0215574, 0.0146463, 0.0128556, 0.0111093, 0.00950093, 0.00814969, 0.00711843" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00931244;
      rise_capacitance : 0.00949896;
      rise_capacitance_range (0.00828864, 0.0114306);
      fall_capacitance : 0.00912593;
      fall_capacitance_range (0.00803303, 0.0112759);
    }
  }
}
