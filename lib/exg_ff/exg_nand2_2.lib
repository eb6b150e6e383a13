/* extraguard Liberty: exg_nand2_2 at corner ff
   generator      scripts/char.tcl, ngspice-45, one session, one thread
   inputs         as at git 30b11d00f821 (their last commit):
                  layout/exg_nand2_2.mag netlist/exg_nand2_2.cdl lef/exg_nand2_2.lef
                  netlist/cells.tsv scripts/cell.tcl mk/char.mk scripts/char.tcl scripts/liberty.tcl
                  scripts/library.tcl scripts/kit.tcl
   netlist        exg_nand2_2_pex.spice (exg_nand2_2)
   models         cornerMOSlv.lib mos_ff, 1.32 V, -40 C
   table indices  as the kit twin sg13g2_nand2_2 in sg13g2_stdcell_fast_1p32V_m40C.lib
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
  cell (exg_nand2_2) {
    area : 47.1744;
    cell_leakage_power : 334.359;
    leakage_power () {
      value : 342.635;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 261.645;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 261.645;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 471.51;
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
            "0.0199653, 0.0567794, 0.0803593, 0.119199, 0.18411, 0.29222, 0.472432", \
            "0.0352492, 0.0916415, 0.119036, 0.160351, 0.22635, 0.334743, 0.514944", \
            "0.0423559, 0.115338, 0.148485, 0.195414, 0.265786, 0.376391, 0.557162", \
            "0.0499138, 0.147961, 0.191527, 0.250475, 0.333076, 0.453705, 0.640156", \
            "0.0551379, 0.188427, 0.247908, 0.327305, 0.434348, 0.580714, 0.789635", \
            "0.0518289, 0.233079, 0.314748, 0.424001, 0.570272, 0.764369, 1.02567", \
            "0.026879, 0.272468, 0.384135, 0.534232, 0.736034, 1.00336, 1.35621" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0135466, 0.0620835, 0.0962895, 0.153257, 0.248616, 0.407471, 0.672583", \
            "0.0288236, 0.0773059, 0.108033, 0.160605, 0.252122, 0.408496, 0.672532", \
            "0.0401946, 0.0958522, 0.126753, 0.177129, 0.264107, 0.41532, 0.675069", \
            "0.0585798, 0.129275, 0.163495, 0.215387, 0.299278, 0.442285, 0.690857", \
            "0.0882309, 0.183513, 0.226415, 0.286527, 0.375972, 0.516296, 0.751592", \
            "0.136889, 0.269467, 0.326605, 0.404288, 0.511967, 0.667034, 0.903867", \
            "0.219928, 0.406187, 0.485278, 0.590162, 0.731992, 0.925239, 1.19685" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0311145, 0.101494, 0.147865, 0.224354, 0.35226, 0.565324, 0.920322", \
            "0.0508797, 0.134983, 0.183327, 0.260796, 0.389125, 0.602417, 0.957584", \
            "0.0628487, 0.161775, 0.214237, 0.294996, 0.425014, 0.6388, 0.994123", \
            "0.080102, 0.20377, 0.264995, 0.354856, 0.492541, 0.710691, 1.06728", \
            "0.106585, 0.26615, 0.342115, 0.44973, 0.606781, 0.842231, 1.21009", \
            "0.150022, 0.358197, 0.455406, 0.590803, 0.782596, 1.05733, 1.46271", \
            "0.220736, 0.49596, 0.62295, 0.797684, 1.04141, 1.3822, 1.86496" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0187901, 0.110745, 0.173989, 0.278596, 0.453893, 0.745752, 1.23269", \
            "0.0301452, 0.118994, 0.179208, 0.281185, 0.454709, 0.745971, 1.23293", \
            "0.0399438, 0.132962, 0.191634, 0.290226, 0.459609, 0.747703, 1.23276", \
            "0.05767, 0.160767, 0.220598, 0.317215, 0.480564, 0.76019, 1.23807", \
            "0.0884186, 0.209182, 0.274751, 0.375326, 0.537787, 0.807581, 1.26864", \
            "0.137318, 0.288788, 0.365189, 0.478601, 0.651542, 0.924641, 1.37242", \
            "0.220088, 0.417874, 0.512699, 0.64796, 0.847597, 1.14579, 1.60791" \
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
            "0.019989, 0.0568045, 0.0803975, 0.119255, 0.184191, 0.292355, 0.47268", \
            "0.0352718, 0.0916646, 0.11907, 0.160403, 0.226435, 0.334886, 0.515179", \
            "0.0423794, 0.115354, 0.148524, 0.195467, 0.26587, 0.37653, 0.557397", \
            "0.0499287, 0.147979, 0.19156, 0.250539, 0.333162, 0.453843, 0.640384", \
            "0.0551684, 0.188469, 0.247949, 0.327374, 0.434446, 0.580854, 0.789865", \
            "0.0518602, 0.233121, 0.314796, 0.424047, 0.570341, 0.764499, 1.0259", \
            "0.026934, 0.272473, 0.384189, 0.534456, 0.736186, 1.00355, 1.35651" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0135467, 0.0621311, 0.0964081, 0.153361, 0.248699, 0.407677, 0.672963", \
            "0.0288169, 0.077335, 0.108096, 0.160703, 0.252276, 0.408787, 0.672982", \
            "0.0402035, 0.0959489, 0.126851, 0.177223, 0.264255, 0.415566, 0.675501", \
            "0.0585861, 0.129308, 0.163563, 0.215416, 0.299417, 0.442514, 0.691232", \
            "0.088215, 0.183678, 0.22643, 0.286676, 0.375903, 0.516729, 0.751946", \
            "0.136898, 0.26954, 0.326667, 0.404239, 0.512158, 0.667044, 0.904499", \
            "0.21988, 0.406114, 0.485385, 0.590332, 0.732109, 0.925448, 1.19721" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0310982, 0.101479, 0.147849, 0.224338, 0.352244, 0.565307, 0.920305", \
            "0.0508477, 0.134974, 0.183319, 0.26079, 0.389119, 0.602411, 0.957578", \
            "0.0628177, 0.161769, 0.214232, 0.294995, 0.425014, 0.638801, 0.994124", \
            "0.0800826, 0.203775, 0.264989, 0.35488, 0.492546, 0.710699, 1.06729", \
            "0.106584, 0.26615, 0.34212, 0.449729, 0.606784, 0.842244, 1.21011", \
            "0.150026, 0.358182, 0.455428, 0.590823, 0.782653, 1.05728, 1.46273", \
            "0.220731, 0.495963, 0.623009, 0.79772, 1.04152, 1.38224, 1.86507" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0187872, 0.110746, 0.17399, 0.278595, 0.453893, 0.745751, 1.23269", \
            "0.0301474, 0.118999, 0.179211, 0.281186, 0.454707, 0.745971, 1.23293", \
            "0.0399584, 0.132954, 0.191634, 0.290228, 0.459602, 0.747678, 1.23276", \
            "0.0576893, 0.16075, 0.220498, 0.317351, 0.48056, 0.76019, 1.23807", \
            "0.0884428, 0.209191, 0.274549, 0.375232, 0.537696, 0.80756, 1.26864", \
            "0.137386, 0.288605, 0.365142, 0.478488, 0.651507, 0.924132, 1.37236", \
            "0.220106, 0.417844, 0.5125, 0.64771, 0.847003, 1.14554, 1.60708" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0071767, 0.00813848, 0.00823907, 0.00831233, 0.00836448, 0.00840154, 0.00842639", \
            "0.00729197, 0.00772429, 0.0079092, 0.00806589, 0.0081787, 0.0082749, 0.00834689", \
            "0.0084787, 0.00797688, 0.00804055, 0.0081362, 0.00822608, 0.00827085, 0.00832448", \
            "0.0114594, 0.00937965, 0.00904316, 0.00882073, 0.00868422, 0.00860238, 0.00849816", \
            "0.0181627, 0.013783, 0.0126068, 0.0115438, 0.0106716, 0.0100154, 0.00951374", \
            "0.0323752, 0.0250336, 0.0224691, 0.0197696, 0.0171738, 0.0149128, 0.0130903", \
            "0.0616837, 0.0508833, 0.0464089, 0.0411262, 0.0353459, 0.0296309, 0.0244587" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0119179, 0.0132308, 0.013364, 0.0134504, 0.0135047, 0.0135369, 0.013554", \
            "0.0116808, 0.0123851, 0.0126737, 0.0129395, 0.0131576, 0.013311, 0.0134101", \
            "0.0124333, 0.012332, 0.0125235, 0.0127565, 0.0129775, 0.0131796, 0.0133221", \
            "0.0147249, 0.0131811, 0.013032, 0.0130134, 0.013071, 0.0131556, 0.0132866", \
            "0.020855, 0.0165917, 0.0156973, 0.0149444, 0.0143823, 0.0140141, 0.0137568", \
            "0.034909, 0.0263871, 0.0240117, 0.0217058, 0.0195927, 0.0178191, 0.0164436", \
            "0.0644363, 0.0506409, 0.0457325, 0.0404745, 0.0352062, 0.0302503, 0.0258773" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00719178, 0.00814088, 0.00824041, 0.0083128, 0.00836415, 0.00840111, 0.0084259", \
            "0.00729702, 0.00772723, 0.00791088, 0.00806746, 0.00817947, 0.00827557, 0.0083475", \
            "0.00848164, 0.00797911, 0.00804294, 0.00813779, 0.00822692, 0.00827163, 0.00832456", \
            "0.0114612, 0.00938117, 0.0090447, 0.00882227, 0.00868501, 0.0086038, 0.00849866", \
            "0.0181631, 0.0137832, 0.0126079, 0.0115443, 0.0106722, 0.0100161, 0.00951439", \
            "0.0323738, 0.0250325, 0.0224683, 0.0197688, 0.017173, 0.0149129, 0.0130899", \
            "0.06168, 0.0508824, 0.0464062, 0.0411232, 0.0353428, 0.0296276, 0.0244556" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0119174, 0.0132312, 0.0133641, 0.0134503, 0.0135045, 0.013536, 0.0135531", \
            "0.0116756, 0.0123868, 0.0126763, 0.0129422, 0.0131605, 0.0133139, 0.0134136", \
            "0.0124286, 0.012331, 0.0125265, 0.0127606, 0.0129825, 0.0131841, 0.0133272", \
            "0.0147228, 0.0131816, 0.0130318, 0.0130146, 0.0130772, 0.0131621, 0.0132933", \
            "0.0208554, 0.0165925, 0.0156993, 0.0149452, 0.0143846, 0.014021, 0.0137653", \
            "0.0349091, 0.0263864, 0.0240116, 0.0217059, 0.0195939, 0.0178299, 0.0164515", \
            "0.0644342, 0.0506379, 0.0457289, 0.0404712, 0.0352016, 0.0302444, 0.025888" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00992706;
      rise_capacitance : 0.0100433;
      rise_capacitance_range (0.00859598, 0.0119721);
      fall_capacitance : 0.00981081;
      fall_capacitance_range (0.00831776, 0.0116694);
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00995486;
      rise_capacitance : 0.0100718;
      rise_capacitance_range (0.00862925, 0.0120012);
      fall_capacitance : 0.00983796;
      fall_capacitance_range (0.00834393, 0.0116985);
    }
  }
}
