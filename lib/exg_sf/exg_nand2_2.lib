/* extraguard Liberty: exg_nand2_2 at corner sf
   generator      scripts/char.tcl, ngspice-45, one session, one thread
   inputs         as at git 30b11d00f821 (their last commit):
                  layout/exg_nand2_2.mag netlist/exg_nand2_2.cdl lef/exg_nand2_2.lef
                  netlist/cells.tsv scripts/cell.tcl mk/char.mk scripts/char.tcl scripts/liberty.tcl
                  scripts/library.tcl scripts/kit.tcl
   netlist        exg_nand2_2_pex.spice (exg_nand2_2)
   models         cornerMOSlv.lib mos_sf, 1.2 V, 25 C
   table indices  as the kit twin sg13g2_nand2_2 in sg13g2_stdcell_typ_1p20V_25C.lib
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
  cell (exg_nand2_2) {
    area : 47.1744;
    cell_leakage_power : 315.895;
    leakage_power () {
      value : 190.228;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 109.172;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 109.172;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 855.009;
      when : "A&B&!Y";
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
      function : "!(A&B)";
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
            "0.0247163, 0.0739058, 0.106363, 0.159839, 0.24934, 0.398435, 0.646899", \
            "0.0450596, 0.112284, 0.146773, 0.201169, 0.290887, 0.44015, 0.688481", \
            "0.0546261, 0.142139, 0.18178, 0.240053, 0.331705, 0.481311, 0.730002", \
            "0.0636904, 0.185599, 0.23699, 0.306936, 0.40792, 0.562685, 0.81267", \
            "0.0666308, 0.24053, 0.312859, 0.407133, 0.53355, 0.709981, 0.973495", \
            "0.0512048, 0.297893, 0.402678, 0.537853, 0.713224, 0.942432, 1.25409", \
            "-0.008333, 0.33706, 0.487164, 0.683199, 0.937472, 1.26201, 1.67987" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0163439, 0.0843082, 0.131462, 0.209368, 0.340056, 0.557461, 0.920052", \
            "0.0327976, 0.0946572, 0.137827, 0.212342, 0.340744, 0.55762, 0.920588", \
            "0.0466137, 0.112963, 0.153595, 0.22359, 0.346786, 0.560001, 0.920745", \
            "0.0689089, 0.150466, 0.191692, 0.258392, 0.37281, 0.574675, 0.926783", \
            "0.103755, 0.216565, 0.26528, 0.33547, 0.446779, 0.6339, 0.963631", \
            "0.158416, 0.32258, 0.388726, 0.476587, 0.6001, 0.787417, 1.09492", \
            "0.246718, 0.486592, 0.583168, 0.706827, 0.867941, 1.08731, 1.40735" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0472672, 0.162143, 0.238392, 0.364229, 0.574801, 0.925653, 1.51031", \
            "0.0779279, 0.203482, 0.280766, 0.407221, 0.618177, 0.969248, 1.55419", \
            "0.0998956, 0.240998, 0.321116, 0.449035, 0.660511, 1.01179, 1.59681", \
            "0.133556, 0.305472, 0.394069, 0.529014, 0.744458, 1.09699, 1.68233", \
            "0.184292, 0.408683, 0.515223, 0.668948, 0.901083, 1.26425, 1.85327", \
            "0.264641, 0.567006, 0.704562, 0.89478, 1.16674, 1.56715, 2.18292", \
            "0.404978, 0.8107, 0.994353, 1.24377, 1.58789, 2.06886, 2.76442" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0283018, 0.176013, 0.276817, 0.443591, 0.722769, 1.1881, 1.96365", \
            "0.0392166, 0.180177, 0.278799, 0.444084, 0.72284, 1.18809, 1.96337", \
            "0.0502305, 0.191672, 0.286917, 0.448486, 0.724216, 1.18839, 1.96367", \
            "0.0696546, 0.220102, 0.313061, 0.468306, 0.735911, 1.19284, 1.96448", \
            "0.103118, 0.276425, 0.371691, 0.524828, 0.781841, 1.22197, 1.97781", \
            "0.160841, 0.374034, 0.48124, 0.642723, 0.900128, 1.32575, 2.04935", \
            "0.252437, 0.530728, 0.662986, 0.851343, 1.13126, 1.5652, 2.27278" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0247382, 0.0739367, 0.106404, 0.159901, 0.249454, 0.398579, 0.647157", \
            "0.0450791, 0.112312, 0.146811, 0.201227, 0.290982, 0.440306, 0.688748", \
            "0.0546455, 0.142171, 0.181819, 0.24011, 0.331796, 0.481463, 0.730257", \
            "0.0637214, 0.185636, 0.237033, 0.307006, 0.408009, 0.562831, 0.812917", \
            "0.0666388, 0.240532, 0.312945, 0.4072, 0.533641, 0.710126, 0.973733", \
            "0.0512351, 0.298001, 0.402663, 0.537939, 0.713348, 0.942614, 1.25433", \
            "-0.008296, 0.337124, 0.487253, 0.683291, 0.937608, 1.26219, 1.68015" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0163409, 0.084333, 0.131512, 0.209564, 0.340243, 0.557824, 0.920321", \
            "0.0327881, 0.0947, 0.137894, 0.212444, 0.340935, 0.557779, 0.921002", \
            "0.0466208, 0.113024, 0.153657, 0.223687, 0.346941, 0.560253, 0.921107", \
            "0.0689066, 0.150563, 0.191911, 0.258487, 0.372956, 0.574913, 0.927185", \
            "0.103774, 0.21666, 0.265274, 0.335577, 0.446945, 0.634123, 0.96401", \
            "0.158393, 0.322675, 0.388985, 0.476625, 0.599903, 0.787326, 1.09527", \
            "0.246687, 0.486647, 0.583264, 0.706901, 0.868234, 1.08752, 1.4077" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0472553, 0.162129, 0.238379, 0.364216, 0.574787, 0.925641, 1.5103", \
            "0.0779082, 0.203474, 0.280758, 0.407213, 0.618168, 0.969239, 1.55418", \
            "0.0998745, 0.241001, 0.321113, 0.449033, 0.660508, 1.01178, 1.59681", \
            "0.133532, 0.305487, 0.394082, 0.529019, 0.744464, 1.097, 1.68234", \
            "0.184259, 0.408701, 0.515212, 0.668986, 0.901099, 1.26426, 1.85329", \
            "0.264632, 0.567038, 0.704605, 0.894848, 1.16672, 1.56729, 2.18296", \
            "0.404999, 0.810673, 0.994384, 1.24385, 1.58793, 2.0689, 2.76457" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0282991, 0.176013, 0.276817, 0.443591, 0.722769, 1.18809, 1.96364", \
            "0.0392006, 0.180179, 0.278796, 0.444104, 0.722844, 1.18809, 1.9634", \
            "0.0502229, 0.191727, 0.286921, 0.448498, 0.724224, 1.18839, 1.96367", \
            "0.069651, 0.220116, 0.313016, 0.468307, 0.735913, 1.19285, 1.96448", \
            "0.103111, 0.276345, 0.371738, 0.524771, 0.781838, 1.22197, 1.9778", \
            "0.16082, 0.373839, 0.481048, 0.64236, 0.90002, 1.3255, 2.04934", \
            "0.252441, 0.530544, 0.662767, 0.850789, 1.13094, 1.56531, 2.27276" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00613363, 0.00672414, 0.00677246, 0.00680794, 0.00683678, 0.00685962, 0.00687682", \
            "0.00559384, 0.0063381, 0.00649379, 0.00660681, 0.00669814, 0.00677132, 0.00681855", \
            "0.00576946, 0.00620131, 0.00637159, 0.00652325, 0.00662491, 0.00670034, 0.00677386", \
            "0.00649021, 0.0062771, 0.00636508, 0.00648575, 0.00660206, 0.00667437, 0.00670344", \
            "0.00837583, 0.00710629, 0.00692082, 0.00682274, 0.00680169, 0.00681737, 0.00681695", \
            "0.0126943, 0.00984842, 0.00911467, 0.00846211, 0.00794642, 0.00758963, 0.00735601", \
            "0.0219781, 0.016966, 0.0153121, 0.0135961, 0.0119602, 0.0105561, 0.00945436" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00987712, 0.0108316, 0.0109012, 0.0109429, 0.0109679, 0.0109817, 0.010989", \
            "0.00918692, 0.0101366, 0.0103854, 0.0105867, 0.0107341, 0.0108332, 0.0108961", \
            "0.00926073, 0.00984532, 0.0100999, 0.0103487, 0.0105622, 0.0107161, 0.0108204", \
            "0.00972957, 0.00971839, 0.00988744, 0.010105, 0.0103262, 0.0105419, 0.0106988", \
            "0.0111431, 0.0102183, 0.0101387, 0.0101583, 0.0102676, 0.0104008, 0.0105719", \
            "0.0149651, 0.0123469, 0.0118019, 0.0113409, 0.0110089, 0.0108362, 0.0107612", \
            "0.0241936, 0.0185688, 0.0170929, 0.0156539, 0.0143257, 0.0132128, 0.0123891" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00614883, 0.00672641, 0.00677342, 0.00680878, 0.00683694, 0.00686032, 0.00687688", \
            "0.00559803, 0.00634052, 0.00649518, 0.00660793, 0.00669918, 0.00677229, 0.00681887", \
            "0.00577251, 0.00620336, 0.0063734, 0.00652438, 0.00662538, 0.00670072, 0.00677423", \
            "0.00649229, 0.00627861, 0.0063668, 0.0064875, 0.00660313, 0.00667542, 0.00670386", \
            "0.00837749, 0.0071073, 0.00692178, 0.00682433, 0.00680273, 0.0068184, 0.00681797", \
            "0.0126953, 0.00984896, 0.00911555, 0.00846301, 0.00794735, 0.00758999, 0.007357", \
            "0.0219782, 0.0169662, 0.0153127, 0.0135961, 0.0119609, 0.0105562, 0.00945469" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00987779, 0.0108317, 0.0109011, 0.0109434, 0.0109678, 0.0109821, 0.0109888", \
            "0.00918482, 0.010137, 0.0103855, 0.0105868, 0.0107342, 0.0108339, 0.0108968", \
            "0.00925793, 0.00984283, 0.0101008, 0.0103497, 0.0105631, 0.0107171, 0.0108213", \
            "0.00972665, 0.00971876, 0.0098851, 0.0101069, 0.0103282, 0.0105439, 0.0107003", \
            "0.0111402, 0.0102183, 0.0101404, 0.0101603, 0.01027, 0.010404, 0.0105751", \
            "0.0149642, 0.012346, 0.0118013, 0.0113412, 0.0110172, 0.0108469, 0.0107663", \
            "0.0241928, 0.018568, 0.0170922, 0.0156529, 0.0143248, 0.0132192, 0.0124058" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00922931;
      rise_capacitance : 0.00930923;
      rise_capacitance_range (0.00797216, 0.0115044);
      fall_capacitance : 0.00914939;
      fall_capacitance_range (0.0078879, 0.0111604);
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00925636;
      rise_capacitance : 0.00933632;
      rise_capacitance_range (0.00800096, 0.0115336);
      fall_capacitance : 0.00917639;
      fall_capacitance_range (0.00791248, 0.0111895);
    }
  }
}
