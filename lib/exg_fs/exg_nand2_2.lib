/* extraguard Liberty: exg_nand2_2 at corner fs
   generator      scripts/char.tcl, ngspice-45, one session, one thread
   inputs         as at git 30b11d00f821 (their last commit):
                  layout/exg_nand2_2.mag netlist/exg_nand2_2.cdl lef/exg_nand2_2.lef
                  netlist/cells.tsv scripts/cell.tcl mk/char.mk scripts/char.tcl scripts/liberty.tcl
                  scripts/library.tcl scripts/kit.tcl
   netlist        exg_nand2_2_pex.spice (exg_nand2_2)
   models         cornerMOSlv.lib mos_fs, 1.2 V, 25 C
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
  cell (exg_nand2_2) {
    area : 47.1744;
    cell_leakage_power : 143.847;
    leakage_power () {
      value : 81.9761;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 145.984;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 145.984;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 201.441;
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
            "0.0298992, 0.0914791, 0.132155, 0.199214, 0.311414, 0.498217, 0.809517", \
            "0.0570379, 0.135247, 0.177715, 0.245542, 0.357962, 0.544925, 0.856408", \
            "0.0738914, 0.171472, 0.218693, 0.289954, 0.403911, 0.591218, 0.902809", \
            "0.0976384, 0.228732, 0.287121, 0.369268, 0.491625, 0.683203, 0.995744", \
            "0.129897, 0.312337, 0.391144, 0.496642, 0.642918, 0.854318, 1.17847", \
            "0.172802, 0.427726, 0.538626, 0.684338, 0.877983, 1.13942, 1.50816", \
            "0.229539, 0.582767, 0.739168, 0.945408, 1.21693, 1.57153, 2.04197" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0200299, 0.104868, 0.163367, 0.260066, 0.422083, 0.692005, 1.14178", \
            "0.0361919, 0.114147, 0.168881, 0.262565, 0.422637, 0.69195, 1.14173", \
            "0.0501711, 0.131563, 0.183466, 0.272549, 0.427802, 0.693764, 1.14158", \
            "0.0728683, 0.168159, 0.220073, 0.305019, 0.451321, 0.706475, 1.14682", \
            "0.108574, 0.233803, 0.292087, 0.379531, 0.521039, 0.76095, 1.1794", \
            "0.164734, 0.340353, 0.415402, 0.518568, 0.670123, 0.906747, 1.30141", \
            "0.255734, 0.506381, 0.610919, 0.748946, 0.935966, 1.19996, 1.60109" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0403522, 0.134503, 0.197252, 0.300932, 0.474383, 0.763515, 1.2453", \
            "0.064576, 0.171381, 0.235316, 0.339506, 0.513242, 0.80255, 1.28455", \
            "0.0795157, 0.203004, 0.270377, 0.376623, 0.551089, 0.840588, 1.32257", \
            "0.0988781, 0.254165, 0.330795, 0.44522, 0.625064, 0.916531, 1.39902", \
            "0.120912, 0.329381, 0.424515, 0.558896, 0.757465, 1.06244, 1.55083", \
            "0.144183, 0.430575, 0.557232, 0.728977, 0.9691, 1.3147, 1.83531", \
            "0.169556, 0.558544, 0.731837, 0.963756, 1.27759, 1.7062, 2.31189" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0245072, 0.148671, 0.233554, 0.374115, 0.609267, 1.00118, 1.65451", \
            "0.0359449, 0.154108, 0.236453, 0.375044, 0.609482, 1.00131, 1.65387", \
            "0.0472776, 0.166839, 0.246121, 0.380801, 0.611734, 1.00184, 1.65461", \
            "0.0672132, 0.19613, 0.274093, 0.403515, 0.626198, 1.00817, 1.65622", \
            "0.101137, 0.253007, 0.334079, 0.463131, 0.677405, 1.04371, 1.6744", \
            "0.158502, 0.350868, 0.444226, 0.582544, 0.799734, 1.15598, 1.75823", \
            "0.249323, 0.506817, 0.625881, 0.79178, 1.03307, 1.4015, 1.99561" \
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
            "0.0299241, 0.0915068, 0.132193, 0.199291, 0.311521, 0.498402, 0.809767", \
            "0.0570607, 0.135275, 0.177754, 0.245603, 0.358062, 0.54508, 0.856682", \
            "0.0739141, 0.171497, 0.218732, 0.290013, 0.404007, 0.591378, 0.903075", \
            "0.0976617, 0.228757, 0.287162, 0.369313, 0.491718, 0.683357, 0.996005", \
            "0.129919, 0.312392, 0.39121, 0.496682, 0.643013, 0.85447, 1.17872", \
            "0.172829, 0.427756, 0.538625, 0.684373, 0.878131, 1.13958, 1.50842", \
            "0.229616, 0.582823, 0.739269, 0.945489, 1.21701, 1.57171, 2.04225" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0200317, 0.104882, 0.163414, 0.260227, 0.422194, 0.692286, 1.14226", \
            "0.0362011, 0.114193, 0.168951, 0.26266, 0.422877, 0.692293, 1.14208", \
            "0.0501698, 0.131572, 0.183532, 0.272651, 0.427972, 0.694022, 1.14207", \
            "0.0728764, 0.168188, 0.220104, 0.3051, 0.451473, 0.706726, 1.14721", \
            "0.108585, 0.233877, 0.292075, 0.379581, 0.521212, 0.761184, 1.1798", \
            "0.164743, 0.340333, 0.415332, 0.518766, 0.670028, 0.906723, 1.30177", \
            "0.255789, 0.506433, 0.611091, 0.749009, 0.935714, 1.20018, 1.60139" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0403402, 0.13449, 0.197238, 0.300917, 0.474369, 0.763503, 1.24529", \
            "0.0645562, 0.171373, 0.235308, 0.339497, 0.513234, 0.802541, 1.28455", \
            "0.0794946, 0.202992, 0.270373, 0.37662, 0.551086, 0.840584, 1.32256", \
            "0.0988619, 0.254152, 0.330785, 0.445222, 0.625068, 0.916536, 1.39902", \
            "0.120895, 0.329385, 0.424482, 0.558872, 0.757476, 1.06245, 1.55085", \
            "0.144193, 0.430603, 0.557289, 0.728981, 0.969067, 1.31484, 1.83534", \
            "0.169575, 0.558582, 0.731895, 0.963796, 1.27753, 1.70621, 2.31197" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0245031, 0.148673, 0.233553, 0.374115, 0.609267, 1.00117, 1.65452", \
            "0.0359326, 0.154111, 0.236456, 0.37503, 0.609485, 1.00131, 1.6539", \
            "0.0472624, 0.166826, 0.246125, 0.380803, 0.61173, 1.00184, 1.65461", \
            "0.0672071, 0.196099, 0.274119, 0.403515, 0.6262, 1.00818, 1.65622", \
            "0.101157, 0.252996, 0.334182, 0.462907, 0.677394, 1.04371, 1.6744", \
            "0.158523, 0.350782, 0.444125, 0.582415, 0.799653, 1.15534, 1.75821", \
            "0.249232, 0.506754, 0.625551, 0.791292, 1.03301, 1.40148, 1.99551" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00583889, 0.00656969, 0.00663507, 0.00668398, 0.00672186, 0.00675249, 0.00677636", \
            "0.00523774, 0.00608658, 0.00627977, 0.00643538, 0.00655905, 0.00664851, 0.00671022", \
            "0.00540601, 0.00590051, 0.00611087, 0.00629984, 0.00644738, 0.00656959, 0.00666014", \
            "0.00611894, 0.0059341, 0.00605042, 0.00621078, 0.00636727, 0.00648024, 0.00658649", \
            "0.0079968, 0.00673807, 0.00656497, 0.00649193, 0.0065104, 0.00656888, 0.00659864", \
            "0.0123152, 0.0094564, 0.0087291, 0.008088, 0.0075969, 0.00727885, 0.00708696", \
            "0.0216294, 0.0165487, 0.0148883, 0.0131768, 0.0115556, 0.0101785, 0.00911844" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0104513, 0.0111774, 0.0112167, 0.0112385, 0.0112498, 0.0112546, 0.0112552", \
            "0.00974664, 0.0106337, 0.0108213, 0.0109732, 0.0110784, 0.0111466, 0.011188", \
            "0.00978702, 0.0103848, 0.0106039, 0.0107892, 0.0109506, 0.0110621, 0.0111338", \
            "0.0101939, 0.010252, 0.0104158, 0.0106087, 0.0107786, 0.0109277, 0.0110462", \
            "0.0114799, 0.0106658, 0.0106146, 0.0106484, 0.0107526, 0.0108604, 0.010937", \
            "0.0150322, 0.012578, 0.0120843, 0.0116788, 0.0113971, 0.0112641, 0.0111841", \
            "0.0236458, 0.018276, 0.0168972, 0.0155636, 0.0143522, 0.013351, 0.0126318" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0058545, 0.00657205, 0.00663654, 0.00668464, 0.0067219, 0.00675247, 0.00677631", \
            "0.00524187, 0.00608891, 0.00628102, 0.0064364, 0.00655986, 0.00664935, 0.00671042", \
            "0.00540901, 0.00590247, 0.00611197, 0.00630146, 0.00644774, 0.00657044, 0.00666099", \
            "0.00612089, 0.00593544, 0.00605146, 0.00621242, 0.00636823, 0.00648117, 0.00658679", \
            "0.00799826, 0.00673892, 0.00656584, 0.00649284, 0.00651135, 0.00656981, 0.00659896", \
            "0.012316, 0.00945673, 0.00872928, 0.00808881, 0.00759776, 0.00727974, 0.00708785", \
            "0.0216291, 0.0165487, 0.0148882, 0.0131767, 0.0115562, 0.0101786, 0.00911923" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0104521, 0.0111777, 0.0112173, 0.0112384, 0.0112497, 0.0112545, 0.0112557", \
            "0.00974476, 0.0106343, 0.0108214, 0.0109733, 0.0110786, 0.0111473, 0.0111881", \
            "0.00978458, 0.0103837, 0.0106048, 0.0107902, 0.0109516, 0.0110632, 0.0111349", \
            "0.0101912, 0.0102529, 0.0104175, 0.0106106, 0.0107806, 0.0109298, 0.0110477", \
            "0.0114783, 0.0106655, 0.0106147, 0.0106535, 0.0107549, 0.0108635, 0.0109396", \
            "0.0150316, 0.0125774, 0.0120844, 0.0116793, 0.0114048, 0.0112672, 0.0111865", \
            "0.0236453, 0.0182753, 0.0168963, 0.015563, 0.0143519, 0.0133579, 0.0126283" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00913667;
      rise_capacitance : 0.00934008;
      rise_capacitance_range (0.00791769, 0.011394);
      fall_capacitance : 0.00893326;
      fall_capacitance_range (0.00776625, 0.0111032);
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0091643;
      rise_capacitance : 0.00936853;
      rise_capacitance_range (0.00795023, 0.0114232);
      fall_capacitance : 0.00896007;
      fall_capacitance_range (0.00779089, 0.0111324);
    }
  }
}
