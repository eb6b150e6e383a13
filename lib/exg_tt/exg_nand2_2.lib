/* extraguard Liberty: exg_nand2_2 at corner tt
   generator      scripts/char.tcl, ngspice-45, one session, one thread
   inputs         as at git 30b11d00f821 (their last commit):
                  layout/exg_nand2_2.mag netlist/exg_nand2_2.cdl lef/exg_nand2_2.lef
                  netlist/cells.tsv scripts/cell.tcl mk/char.mk scripts/char.tcl scripts/liberty.tcl
                  scripts/library.tcl scripts/kit.tcl
   netlist        exg_nand2_2_pex.spice (exg_nand2_2)
   models         cornerMOSlv.lib mos_tt, 1.2 V, 25 C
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
  cell (exg_nand2_2) {
    area : 47.1744;
    cell_leakage_power : 159.599;
    leakage_power () {
      value : 113.29;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 98.6896;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 98.6896;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 327.726;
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
            "0.027287, 0.0827806, 0.119387, 0.179841, 0.280884, 0.449238, 0.729671", \
            "0.0509181, 0.123622, 0.162145, 0.223365, 0.324631, 0.493095, 0.773637", \
            "0.0640288, 0.156523, 0.19996, 0.264791, 0.367766, 0.536554, 0.817112", \
            "0.0802499, 0.206665, 0.261514, 0.337562, 0.449287, 0.622718, 0.904533", \
            "0.0974682, 0.275537, 0.351082, 0.450908, 0.587177, 0.781128, 1.07533", \
            "0.110529, 0.361174, 0.468871, 0.609302, 0.793627, 1.03882, 1.37896", \
            "0.107772, 0.456756, 0.609924, 0.811005, 1.07361, 1.41298, 1.85685" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0182188, 0.0949112, 0.147961, 0.235749, 0.382492, 0.62739, 1.03537", \
            "0.0344915, 0.104645, 0.153834, 0.238372, 0.383408, 0.627568, 1.03494", \
            "0.0483699, 0.122402, 0.168881, 0.24882, 0.388776, 0.629031, 1.03564", \
            "0.0708575, 0.159421, 0.20609, 0.282098, 0.413233, 0.642839, 1.0404", \
            "0.10613, 0.225231, 0.278672, 0.357827, 0.484701, 0.699122, 1.07508", \
            "0.161567, 0.331495, 0.401975, 0.497627, 0.635174, 0.848123, 1.20072", \
            "0.251328, 0.496544, 0.596923, 0.727939, 0.902071, 1.14347, 1.50386" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0435859, 0.147101, 0.215958, 0.329643, 0.519928, 0.836979, 1.36536", \
            "0.0710931, 0.186434, 0.256396, 0.370652, 0.561243, 0.878488, 1.40696", \
            "0.0895783, 0.221129, 0.294285, 0.410323, 0.601506, 0.918971, 1.4476", \
            "0.116129, 0.27908, 0.361169, 0.48492, 0.680862, 0.999915, 1.52892", \
            "0.152599, 0.368437, 0.468796, 0.612047, 0.8259, 1.15722, 1.69107", \
            "0.204652, 0.498471, 0.630116, 0.810398, 1.06513, 1.43569, 1.99945", \
            "0.288059, 0.684648, 0.862698, 1.1027, 1.4304, 1.88311, 2.5299" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0261973, 0.160978, 0.253049, 0.405303, 0.660135, 1.08498, 1.79326", \
            "0.0374167, 0.165813, 0.255468, 0.406101, 0.660249, 1.08522, 1.79317", \
            "0.0486157, 0.178013, 0.264475, 0.411261, 0.662358, 1.08562, 1.7932", \
            "0.0683409, 0.207063, 0.291744, 0.432726, 0.675403, 1.09132, 1.79417", \
            "0.102093, 0.263823, 0.351376, 0.491049, 0.724661, 1.12392, 1.81015", \
            "0.15977, 0.361808, 0.461352, 0.610166, 0.845589, 1.23284, 1.8895", \
            "0.251012, 0.518268, 0.64349, 0.8192, 1.07853, 1.47668, 2.12139" \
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
            "0.0273102, 0.0828109, 0.119442, 0.179902, 0.280971, 0.449404, 0.729949", \
            "0.0509384, 0.123649, 0.162184, 0.223425, 0.324728, 0.49326, 0.773892", \
            "0.0640475, 0.156552, 0.199998, 0.264848, 0.367859, 0.536708, 0.817376", \
            "0.0802741, 0.206697, 0.261573, 0.337614, 0.449378, 0.622867, 0.904784", \
            "0.0974865, 0.275566, 0.351161, 0.450935, 0.587263, 0.781276, 1.07557", \
            "0.110546, 0.361209, 0.469001, 0.609344, 0.793767, 1.03895, 1.37921", \
            "0.107825, 0.456807, 0.610016, 0.811107, 1.07381, 1.41316, 1.85714" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0182151, 0.0950125, 0.148053, 0.235804, 0.382641, 0.627582, 1.03577", \
            "0.0344898, 0.104689, 0.153902, 0.238485, 0.383576, 0.627832, 1.03545", \
            "0.0483721, 0.122452, 0.168945, 0.24892, 0.388937, 0.629278, 1.03609", \
            "0.0708807, 0.159404, 0.206095, 0.282354, 0.413381, 0.643084, 1.04083", \
            "0.106131, 0.225212, 0.278738, 0.357914, 0.484907, 0.699351, 1.07547", \
            "0.161627, 0.331387, 0.402163, 0.497772, 0.635539, 0.848466, 1.20108", \
            "0.25133, 0.496604, 0.597004, 0.728023, 0.902216, 1.14369, 1.50453" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0435749, 0.147087, 0.215945, 0.32963, 0.519915, 0.836965, 1.36534", \
            "0.071073, 0.186426, 0.256389, 0.370644, 0.561235, 0.87848, 1.40696", \
            "0.0895559, 0.221139, 0.294282, 0.41032, 0.601503, 0.918968, 1.4476", \
            "0.116109, 0.279083, 0.361183, 0.484924, 0.680867, 0.999921, 1.52892", \
            "0.152578, 0.36845, 0.468803, 0.612059, 0.825914, 1.15724, 1.69109", \
            "0.204672, 0.498464, 0.630146, 0.810402, 1.06507, 1.43585, 1.99949", \
            "0.288076, 0.684701, 0.862805, 1.10283, 1.43045, 1.88323, 2.53001" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0261927, 0.160977, 0.253049, 0.405303, 0.660135, 1.08496, 1.79329", \
            "0.037402, 0.165816, 0.255466, 0.406111, 0.660258, 1.08522, 1.79315", \
            "0.0486102, 0.178024, 0.264479, 0.411265, 0.662362, 1.08561, 1.7932", \
            "0.0683366, 0.207063, 0.291688, 0.432728, 0.675406, 1.09132, 1.79417", \
            "0.102115, 0.2638, 0.351461, 0.491021, 0.724655, 1.12392, 1.81018", \
            "0.159775, 0.361645, 0.461337, 0.610146, 0.845572, 1.2329, 1.88949", \
            "0.251011, 0.518261, 0.643314, 0.819238, 1.07814, 1.47665, 2.12107" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00599003, 0.00665044, 0.00670702, 0.00674948, 0.00678321, 0.00681022, 0.00683099", \
            "0.00542281, 0.00621827, 0.00639202, 0.00652539, 0.00663471, 0.00671565, 0.00677025", \
            "0.00559746, 0.00605856, 0.00624821, 0.00641745, 0.00654021, 0.00664295, 0.00672434", \
            "0.00632068, 0.00611633, 0.00621727, 0.00635698, 0.00649218, 0.00658174, 0.00665524", \
            "0.00821805, 0.00694107, 0.00675919, 0.00667161, 0.00666838, 0.00670371, 0.00671434", \
            "0.0125707, 0.00969317, 0.00895609, 0.0083029, 0.00779424, 0.00745267, 0.00722817", \
            "0.0219427, 0.0168548, 0.0151836, 0.0134545, 0.0118118, 0.0104089, 0.00931882" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0101668, 0.0110037, 0.0110567, 0.0110878, 0.011105, 0.0111138, 0.0111183", \
            "0.00946401, 0.0103886, 0.0106064, 0.0107811, 0.0109056, 0.0109882, 0.0110393", \
            "0.00952254, 0.0101159, 0.0103558, 0.0105711, 0.0107586, 0.0108889, 0.0109752", \
            "0.00996546, 0.00998911, 0.0101551, 0.010362, 0.0105545, 0.0107392, 0.0108734", \
            "0.0113299, 0.0104507, 0.0103839, 0.0104136, 0.0105165, 0.0106342, 0.0107616", \
            "0.0150541, 0.0124948, 0.0119693, 0.0115276, 0.0112263, 0.0110709, 0.010985", \
            "0.0240491, 0.0185181, 0.0170772, 0.0156756, 0.0143888, 0.0133305, 0.0125371" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00600552, 0.00665274, 0.00670859, 0.0067502, 0.00678331, 0.00681026, 0.00683099", \
            "0.00542703, 0.00622067, 0.00639333, 0.00652646, 0.00663512, 0.00671656, 0.00677051", \
            "0.00560054, 0.00606059, 0.00624992, 0.00641913, 0.00654123, 0.00664386, 0.00672526", \
            "0.00632271, 0.00611775, 0.00621895, 0.00635867, 0.00649382, 0.00658273, 0.00665559", \
            "0.00821965, 0.00694204, 0.00676009, 0.00667256, 0.00666939, 0.00670469, 0.00671532", \
            "0.0125716, 0.00969367, 0.00895692, 0.00830377, 0.00779513, 0.007453, 0.00722912", \
            "0.0219427, 0.0168552, 0.0151835, 0.0134544, 0.0118125, 0.0104096, 0.0093191" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0101677, 0.0110037, 0.0110567, 0.0110877, 0.0111049, 0.0111143, 0.0111181", \
            "0.00946204, 0.0103891, 0.0106066, 0.0107819, 0.0109063, 0.0109883, 0.0110394", \
            "0.00951989, 0.0101184, 0.0103568, 0.0105721, 0.0107596, 0.0108899, 0.0109763", \
            "0.00996263, 0.00998902, 0.0101567, 0.0103639, 0.0105564, 0.0107412, 0.0108754", \
            "0.0113276, 0.0104501, 0.010385, 0.0104131, 0.0105195, 0.0106379, 0.0107648", \
            "0.0150535, 0.0124941, 0.0119687, 0.0115291, 0.0112221, 0.0110649, 0.0109894", \
            "0.0240484, 0.0185173, 0.0170755, 0.0156753, 0.01439, 0.0133251, 0.0125315" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0091816;
      rise_capacitance : 0.00932397;
      rise_capacitance_range (0.00794263, 0.0114472);
      fall_capacitance : 0.00903923;
      fall_capacitance_range (0.00782036, 0.0111302);
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00920963;
      rise_capacitance : 0.00935317;
      rise_capacitance_range (0.00797177, 0.0114763);
      fall_capacitance : 0.00906609;
      fall_capacitance_range (0.00784409, 0.0111595);
    }
  }
}
