/* written by `dose-trace build`: one cell of the full build's library, committed in lib/ as a sample that signoff's rebuilt check compares with each new build; do not edit */
library ("dose_trace__tt_tid3") {
  /* trap densities in cm^-2 of corner tt_tid3 (process tt)
       nfet_01v8: dn_ot 1e+12, dn_it 4e+11, dn_sw 0
       nfet_01v8_lvt: dn_ot 1e+12, dn_it 4e+11, dn_sw 0
       nfet_g5v0d10v5: dn_ot 2.796e+12, dn_it 4e+11, dn_sw 0
       pfet_01v8_hvt: dn_ot 1e+12, dn_it 4e+11, dn_sw 0
       special_nfet_01v8: dn_ot 1e+12, dn_it 4e+11, dn_sw 0
  */
  define (dn_ot_nfet_01v8, library, float);
  define (dn_it_nfet_01v8, library, float);
  define (dn_sw_nfet_01v8, library, float);
  define (dn_ot_nfet_01v8_lvt, library, float);
  define (dn_it_nfet_01v8_lvt, library, float);
  define (dn_sw_nfet_01v8_lvt, library, float);
  define (dn_ot_nfet_g5v0d10v5, library, float);
  define (dn_it_nfet_g5v0d10v5, library, float);
  define (dn_sw_nfet_g5v0d10v5, library, float);
  define (dn_ot_pfet_01v8_hvt, library, float);
  define (dn_it_pfet_01v8_hvt, library, float);
  define (dn_sw_pfet_01v8_hvt, library, float);
  define (dn_ot_special_nfet_01v8, library, float);
  define (dn_it_special_nfet_01v8, library, float);
  define (dn_sw_special_nfet_01v8, library, float);
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  default_max_transition : 1.5;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VNB", 0);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions ("tt_tid3") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_tid3";
  dn_ot_nfet_01v8 : 1e+12;
  dn_it_nfet_01v8 : 4e+11;
  dn_sw_nfet_01v8 : 0;
  dn_ot_nfet_01v8_lvt : 1e+12;
  dn_it_nfet_01v8_lvt : 4e+11;
  dn_sw_nfet_01v8_lvt : 0;
  dn_ot_nfet_g5v0d10v5 : 2.796e+12;
  dn_it_nfet_g5v0d10v5 : 4e+11;
  dn_sw_nfet_g5v0d10v5 : 0;
  dn_ot_pfet_01v8_hvt : 1e+12;
  dn_it_pfet_01v8_hvt : 4e+11;
  dn_sw_pfet_01v8_hvt : 0;
  dn_ot_special_nfet_01v8 : 1e+12;
  dn_it_special_nfet_01v8 : 4e+11;
  dn_sw_special_nfet_01v8 : 0;
  lu_table_template ("ecsm_thresholds") {
    variable_1 : "normalized_voltage";
    index_1 ("0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9");
  }
  lu_table_template ("del_7x7_1") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
    index_2 ("0.0005, 0.001281235, 0.003283128, 0.00841292, 0.02155786, 0.05524138, 0.1415544");
  }
  lu_table_template ("vio_7x6_1") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
    index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
  }
  lu_table_template ("pulse_7_1") {
    variable_1 : "related_pin_transition";
    index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
  }
  cell ("sky130_fd_sc_hd__sdfxtp_1") {
    area : 26.2752;
    ff ("IQ","IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&!SCE) | (SCD&SCE)";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      capacitance : 0.002016025;
      rise_capacitance : 0.00201605;
      fall_capacitance : 0.002016;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        violation_delay_degrade_pct : 10;
        rise_constraint ("pulse_7_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          values ("0.2089691, 0.2021179, 0.1987427, 0.1967468, 0.1873688, 0.1384163, 0.04881287");
        }
        fall_constraint ("pulse_7_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          values ("0.3710571, 0.409082, 0.5185486, 0.6943344, 0.823053, 1.140944, 1.508691");
        }
      }
    }
    pin ("D") {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.001773878;
      rise_capacitance : 0.001776906;
      fall_capacitance : 0.00177085;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("0.1711279, 0.1954651, 0.2260516, 0.254519, 0.2508618, 0.2208929", \
            "0.1375391, 0.1616968, 0.19302, 0.2219971, 0.2180774, 0.1882837", \
            "0.1129688, 0.1375452, 0.1678711, 0.1943225, 0.1899023, 0.159093", \
            "0.1174219, 0.1417969, 0.169054, 0.1905933, 0.1833838, 0.150863", \
            "0.1315625, 0.1556641, 0.1826086, 0.2012146, 0.1920813, 0.1580933", \
            "0.1864062, 0.2101563, 0.2349536, 0.250061, 0.2375757, 0.2000757", \
            "0.2706641, 0.2940625, 0.3185376, 0.332229, 0.3180414, 0.2790723");
        }
        fall_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("0.3294952, 0.3629883, 0.4353552, 0.612496, 0.8172159, 1.050795", \
            "0.3153882, 0.3487354, 0.4206738, 0.5983914, 0.8028259, 1.036875", \
            "0.3119531, 0.3456738, 0.4175793, 0.5952863, 0.8002173, 1.036284", \
            "0.3197681, 0.3531152, 0.424563, 0.6030191, 0.8087314, 1.049807", \
            "0.3289453, 0.3626953, 0.434425, 0.6123062, 0.8180109, 1.062584", \
            "0.3648437, 0.3986719, 0.4705225, 0.6483984, 0.8547089, 1.101678", \
            "0.4260547, 0.4596094, 0.5317371, 0.7104382, 0.9154675, 1.162922");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("-0.07757812, -0.1021167, -0.1290601, -0.1448254, -0.1288086, -0.08310059", \
            "-0.06421875, -0.08859375, -0.1143628, -0.1280457, -0.1106873, -0.06469849", \
            "-0.06699219, -0.09136719, -0.1157581, -0.1269043, -0.1081091, -0.06220703", \
            "-0.08375, -0.108125, -0.1323792, -0.1418475, -0.1228723, -0.07631958", \
            "-0.1013672, -0.1251172, -0.1494141, -0.1579907, -0.1387994, -0.09216492", \
            "-0.1587891, -0.1819141, -0.2055078, -0.2135999, -0.1933752, -0.1469812", \
            "-0.2425, -0.265625, -0.2884814, -0.2962573, -0.2752234, -0.2283252");
        }
        fall_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("-0.168125, -0.2012207, -0.2733478, -0.4491052, -0.6279495, -0.8264642", \
            "-0.1549609, -0.1884375, -0.2605176, -0.4392944, -0.6194861, -0.8216284", \
            "-0.1572656, -0.1904688, -0.2621777, -0.4412354, -0.6275354, -0.8325488", \
            "-0.1677734, -0.2009766, -0.2727576, -0.4519043, -0.6439102, -0.8532025", \
            "-0.175625, -0.2085547, -0.2807031, -0.4587811, -0.6538724, -0.8669556", \
            "-0.2029297, -0.2364844, -0.3093359, -0.4872119, -0.6845508, -0.9038837", \
            "-0.2442969, -0.2788281, -0.3523047, -0.5312823, -0.7285913, -0.948468");
        }
      }
    }
    pin ("SCD") {
      direction : "input";
      nextstate_type : "scan_in";
      capacitance : 0.001665686;
      rise_capacitance : 0.001668717;
      fall_capacitance : 0.001662656;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("0.1956165, 0.2133197, 0.2365808, 0.2613086, 0.2590704, 0.2330392", \
            "0.162063, 0.1802783, 0.2028345, 0.2280524, 0.226279, 0.2003613", \
            "0.1369141, 0.1544861, 0.177735, 0.2010327, 0.1986755, 0.1721594", \
            "0.1410156, 0.1583545, 0.1808789, 0.2005701, 0.1953711, 0.1660443", \
            "0.1551563, 0.1726562, 0.1945679, 0.2130908, 0.2059009, 0.1755273", \
            "0.2090234, 0.2261755, 0.2481909, 0.2650867, 0.2555835, 0.2215411", \
            "0.2932813, 0.3107813, 0.3322681, 0.3496875, 0.3382635, 0.304353");
        }
        fall_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("0.4361792, 0.4791052, 0.5501672, 0.7164636, 0.9065002, 1.132943", \
            "0.4225305, 0.4650897, 0.5366409, 0.7032376, 0.8927646, 1.119727", \
            "0.4219305, 0.4650757, 0.536955, 0.7030191, 0.8925439, 1.120386", \
            "0.4356372, 0.4779687, 0.5496094, 0.7162286, 0.9065543, 1.135718", \
            "0.4488208, 0.4910425, 0.5625549, 0.7292236, 0.9200595, 1.150471", \
            "0.4890234, 0.5313013, 0.6029553, 0.769516, 0.96013, 1.19456", \
            "0.5519141, 0.5947302, 0.6656531, 0.8326172, 1.023507, 1.25761");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("-0.0984375, -0.1154443, -0.1359961, -0.1491217, -0.1358777, -0.09564331", \
            "-0.08542969, -0.1016895, -0.1217834, -0.134408, -0.1206415, -0.0805127", \
            "-0.08820312, -0.1055469, -0.1254932, -0.1376294, -0.1220142, -0.08168152", \
            "-0.1059375, -0.1232812, -0.1434778, -0.1553156, -0.1400616, -0.09954712", \
            "-0.1239062, -0.14125, -0.1617737, -0.1731372, -0.1583972, -0.1174072", \
            "-0.1816016, -0.1983203, -0.219314, -0.2315125, -0.216687, -0.1763055", \
            "-0.2662891, -0.2826563, -0.3025671, -0.3161755, -0.3012939, -0.2606372");
        }
        fall_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("-0.2113879, -0.2529382, -0.3238464, -0.4894742, -0.664313, -0.8655182", \
            "-0.1995703, -0.240625, -0.3120807, -0.4784253, -0.6548187, -0.8576834", \
            "-0.2039844, -0.245177, -0.3163342, -0.4838525, -0.6628235, -0.8674246", \
            "-0.2209766, -0.2620312, -0.3329443, -0.4999548, -0.6814105, -0.8882043", \
            "-0.2330078, -0.2737891, -0.3446094, -0.5115308, -0.6939743, -0.9012103", \
            "-0.2708203, -0.3119531, -0.3821265, -0.5483154, -0.7310861, -0.9426022", \
            "-0.3204687, -0.3622266, -0.4329346, -0.5980078, -0.7802441, -0.9910071");
        }
      }
    }
    pin ("SCE") {
      direction : "input";
      nextstate_type : "scan_enable";
      capacitance : 0.004172808;
      rise_capacitance : 0.004170717;
      fall_capacitance : 0.0041749;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("0.4139905, 0.4342334, 0.4406616, 0.4243494, 0.3792554, 0.3051563", \
            "0.4002228, 0.4201099, 0.4273364, 0.4108154, 0.3659198, 0.2914893", \
            "0.4000391, 0.4201282, 0.4271759, 0.4102881, 0.3648376, 0.2904248", \
            "0.4130603, 0.4334552, 0.4401709, 0.4223859, 0.3759149, 0.3017334", \
            "0.4269287, 0.4471899, 0.4534863, 0.4343457, 0.3873816, 0.3125037", \
            "0.4672375, 0.4875269, 0.4940295, 0.4735681, 0.4256323, 0.3512646", \
            "0.5302686, 0.5503613, 0.5565796, 0.5363232, 0.48771, 0.4134265");
        }
        fall_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("0.3443896, 0.3845306, 0.4548877, 0.6209308, 0.8077869, 1.023496", \
            "0.3301575, 0.3700397, 0.4404639, 0.6066971, 0.7936102, 1.009332", \
            "0.3270593, 0.3662238, 0.4371704, 0.6032047, 0.7903995, 1.009024", \
            "0.3336133, 0.3736108, 0.4443396, 0.6102567, 0.79875, 1.021137", \
            "0.3430859, 0.3829321, 0.4530103, 0.6197333, 0.8080884, 1.033235", \
            "0.3780078, 0.4181641, 0.4883093, 0.6556293, 0.8443979, 1.071431", \
            "0.4395703, 0.4791016, 0.5504224, 0.7167334, 0.9053876, 1.133181");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("-0.08574219, -0.108949, -0.1375415, -0.1580713, -0.1456561, -0.1037744", \
            "-0.07273437, -0.09585937, -0.1236475, -0.1409338, -0.1275183, -0.08571533", \
            "-0.07585937, -0.09960937, -0.1259656, -0.1412512, -0.1262549, -0.08341858", \
            "-0.09359375, -0.1169922, -0.1433154, -0.1567688, -0.1412732, -0.09834351", \
            "-0.1115625, -0.1349609, -0.1611475, -0.1742102, -0.1578027, -0.1151843", \
            "-0.1696094, -0.1923828, -0.2182471, -0.2310052, -0.2136169, -0.1708264", \
            "-0.2542969, -0.2764453, -0.3022949, -0.3146429, -0.2968164, -0.2302954");
        }
        fall_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("-0.1806641, -0.2196472, -0.2900708, -0.4568262, -0.6245975, -0.8194592", \
            "-0.1661719, -0.205741, -0.2757599, -0.4432825, -0.6128748, -0.809469", \
            "-0.1659766, -0.2048047, -0.2751807, -0.4420605, -0.616051, -0.8169464", \
            "-0.1758594, -0.2144141, -0.2835547, -0.4505823, -0.6288391, -0.8304218", \
            "-0.1824609, -0.2210156, -0.2909766, -0.4569781, -0.6363574, -0.8416016", \
            "-0.2087891, -0.2483203, -0.3180078, -0.4833179, -0.6643427, -0.8724481", \
            "-0.2482812, -0.2884375, -0.3591016, -0.5247028, -0.7053381, -0.9116769");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.08404137;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("del_7x7_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.001281235, 0.003283128, 0.00841292, 0.02155786, 0.05524138, 0.1415544");
          values ("0.364609, 0.3757965, 0.4027036, 0.4690855, 0.6358207, 1.058276, 2.137368", \
            "0.3669626, 0.3781514, 0.4050616, 0.4714555, 0.6382426, 1.060676, 2.139279", \
            "0.3729721, 0.3841614, 0.4110738, 0.4774716, 0.6442812, 1.066835, 2.145453", \
            "0.3878888, 0.3990786, 0.425992, 0.492391, 0.6592071, 1.081795, 2.160688", \
            "0.4158802, 0.4270711, 0.453984, 0.5203827, 0.6872055, 1.109849, 2.188991", \
            "0.4350292, 0.446225, 0.4731371, 0.5395306, 0.7063527, 1.129006, 2.208183", \
            "0.3794128, 0.3906113, 0.4175222, 0.4839046, 0.65072, 1.073394, 2.152613");
        }
        cell_fall ("del_7x7_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.001281235, 0.003283128, 0.00841292, 0.02155786, 0.05524138, 0.1415544");
          values ("0.3727735, 0.3794528, 0.3925667, 0.416616, 0.4630027, 0.5665262, 0.823349", \
            "0.3751212, 0.3818015, 0.3949186, 0.4189797, 0.4654186, 0.5689157, 0.8252283", \
            "0.3810508, 0.3877307, 0.4008501, 0.4249153, 0.4713765, 0.5749902, 0.8313345", \
            "0.395596, 0.4022759, 0.415397, 0.4394648, 0.4859373, 0.5896282, 0.8467264", \
            "0.4222028, 0.4288842, 0.4420055, 0.466075, 0.5125558, 0.6162856, 0.8739085", \
            "0.437494, 0.444177, 0.4573005, 0.4813745, 0.5278619, 0.6316045, 0.889884", \
            "0.3756103, 0.3822947, 0.3954241, 0.4195109, 0.4660142, 0.5697848, 0.8290307");
        }
        rise_transition ("del_7x7_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.001281235, 0.003283128, 0.00841292, 0.02155786, 0.05524138, 0.1415544");
          values ("0.0388231, 0.05160997, 0.08533727, 0.1742563, 0.404196, 0.9946627, 2.509367", \
            "0.03882309, 0.05161024, 0.08533763, 0.1742561, 0.4041968, 0.9946622, 2.509364", \
            "0.0388231, 0.05161043, 0.08533763, 0.1742562, 0.4041967, 0.9946629, 2.509367", \
            "0.03882625, 0.05161281, 0.08533914, 0.1742572, 0.404197, 0.9946619, 2.509363", \
            "0.0388333, 0.05161809, 0.08534285, 0.1742589, 0.4041978, 0.9946637, 2.509365", \
            "0.03888823, 0.0516619, 0.08537002, 0.1742726, 0.4042083, 0.994666, 2.509367", \
            "0.03901662, 0.05175468, 0.08541963, 0.1742986, 0.4042185, 0.9946713, 2.50937");
          ecsm_waveform_set ("ecsm_thresholds") {
            values ("0.3390816, 0.3463022, 0.3526233, 0.3586343, 0.364609, 0.3707424, 0.3772971, 0.3851253, 0.3979821", \
              "0.342927, 0.3519068, 0.3599996, 0.3678639, 0.3757965, 0.3840347, 0.3929175, 0.4035168, 0.4203256", \
              "0.3508167, 0.3642041, 0.3768742, 0.3895828, 0.4027036, 0.416555, 0.4316359, 0.4495414, 0.4767846", \
              "0.3666554, 0.391485, 0.4163778, 0.442121, 0.4690855, 0.4977286, 0.5289646, 0.5657413, 0.6198693", \
              "0.400576, 0.4561655, 0.5135069, 0.5731766, 0.6358207, 0.7024605, 0.7751696, 0.8603615, 0.9835234", \
              "0.4808597, 0.6166326, 0.7572733, 0.9039898, 1.058276, 1.222555, 1.401815, 1.611295, 1.911581", \
              "0.6816642, 1.023077, 1.377683, 1.747927, 2.137368, 2.552036, 3.004441, 3.532444, 4.286633", \
              "0.3414351, 0.3486558, 0.3549769, 0.3609879, 0.3669626, 0.373096, 0.3796506, 0.3874789, 0.4003352", \
              "0.3452818, 0.3542617, 0.3623545, 0.3702189, 0.3781514, 0.3863897, 0.3952723, 0.405872, 0.4226806", \
              "0.3531747, 0.3665621, 0.3792322, 0.3919408, 0.4050616, 0.418913, 0.4339938, 0.4518997, 0.4791424", \
              "0.3690254, 0.393855, 0.4187478, 0.444491, 0.4714555, 0.5000986, 0.5313348, 0.5681111, 0.6222391", \
              "0.4029981, 0.4585875, 0.515929, 0.5755986, 0.6382426, 0.7048827, 0.7775916, 0.8627844, 0.9859457", \
              "0.4832598, 0.6190326, 0.7596734, 0.9063897, 1.060676, 1.224954, 1.404216, 1.613695, 1.913982", \
              "0.6835753, 1.024989, 1.379595, 1.749838, 2.139279, 2.553946, 3.006352, 3.534352, 4.288539", \
              "0.3474445, 0.3546651, 0.3609863, 0.3669974, 0.3729721, 0.3791056, 0.3856603, 0.3934882, 0.4063451", \
              "0.3512914, 0.3602716, 0.3683645, 0.3762288, 0.3841614, 0.3923997, 0.4012825, 0.411882, 0.4286909", \
              "0.359187, 0.3725742, 0.3852444, 0.397953, 0.4110738, 0.4249252, 0.4400062, 0.4579118, 0.4851549", \
              "0.3750413, 0.399871, 0.4247639, 0.4505071, 0.4774716, 0.5061147, 0.5373507, 0.5741272, 0.6282548", \
              "0.4090367, 0.4646261, 0.5219674, 0.5816371, 0.6442812, 0.7109212, 0.7836304, 0.8688228, 0.9919836", \
              "0.4894181, 0.6251908, 0.7658319, 0.9125483, 1.066835, 1.231113, 1.410374, 1.619854, 1.92014", \
              "0.6897496, 1.031162, 1.385769, 1.756012, 2.145453, 2.560121, 3.012524, 3.54053, 4.294716", \
              "0.3623575, 0.3695799, 0.375902, 0.3819136, 0.3878888, 0.3940225, 0.4005777, 0.4084061, 0.4212629", \
              "0.3662054, 0.3751871, 0.3832808, 0.3911457, 0.3990786, 0.4073171, 0.4161999, 0.4267999, 0.4436089", \
              "0.3741026, 0.3874915, 0.4001622, 0.4128711, 0.425992, 0.4398436, 0.4549246, 0.4728307, 0.5000737", \
              "0.3899597, 0.41479, 0.439683, 0.4654264, 0.492391, 0.5210342, 0.5522705, 0.5890473, 0.643175", \
              "0.4239619, 0.4795516, 0.5368931, 0.5965627, 0.6592071, 0.725847, 0.798556, 0.8837485, 1.00691", \
              "0.5043778, 0.6401509, 0.7807917, 0.9275083, 1.081795, 1.246073, 1.425334, 1.634813, 1.9351", \
              "0.7049864, 1.0464, 1.401006, 1.771249, 2.160688, 2.575357, 3.027761, 3.555762, 4.309949", \
              "0.3903399, 0.3975662, 0.4038907, 0.4099039, 0.4158802, 0.4220147, 0.4285706, 0.4363995, 0.4492567", \
              "0.3941894, 0.4031756, 0.4112712, 0.4191373, 0.4270711, 0.4353102, 0.4441939, 0.4547937, 0.4716031", \
              "0.4020887, 0.415481, 0.428153, 0.4408626, 0.453984, 0.4678359, 0.482917, 0.5008239, 0.5280669", \
              "0.4179487, 0.4427809, 0.4676744, 0.4934179, 0.5203827, 0.5490263, 0.5802626, 0.6170398, 0.6711675", \
              "0.4519596, 0.5075498, 0.5648914, 0.6245613, 0.6872055, 0.7538458, 0.826555, 0.9117475, 1.034909", \
              "0.532431, 0.6682042, 0.8088449, 0.9555618, 1.109849, 1.274127, 1.453387, 1.662868, 1.963152", \
              "0.7332886, 1.074701, 1.429308, 1.799551, 2.188991, 2.603661, 3.056064, 3.584066, 4.338259", \
              "0.4094197, 0.4166784, 0.4230195, 0.4290444, 0.4350292, 0.4411708, 0.4477319, 0.4555666, 0.468428", \
              "0.4132824, 0.4222979, 0.4304089, 0.4382846, 0.446225, 0.4544692, 0.463357, 0.4739598, 0.4907729", \
              "0.4211969, 0.4346139, 0.4472969, 0.4600122, 0.4731371, 0.4869916, 0.5020741, 0.5199839, 0.5472284", \
              "0.4370741, 0.4619206, 0.4868186, 0.5125636, 0.5395306, 0.5681763, 0.5994147, 0.6361932, 0.690323", \
              "0.4710949, 0.5266891, 0.5840348, 0.6437068, 0.7063527, 0.7729937, 0.8457037, 0.9308974, 1.054059", \
              "0.5515824, 0.6873604, 0.8280028, 0.9747198, 1.129006, 1.293285, 1.472546, 1.682026, 1.982312", \
              "0.7524785, 1.093893, 1.448499, 1.818743, 2.208183, 2.622852, 3.075254, 3.60326, 4.357449", \
              "0.3536683, 0.3609877, 0.367365, 0.3734125, 0.3794128, 0.385567, 0.3921437, 0.4000043, 0.4128629", \
              "0.3575568, 0.3666293, 0.3747667, 0.3826597, 0.3906113, 0.3988642, 0.4077575, 0.4183839, 0.4351947", \
              "0.3655039, 0.3789668, 0.391667, 0.4043911, 0.4175222, 0.4313812, 0.4464684, 0.4643865, 0.4916254", \
              "0.3814105, 0.4062803, 0.4311847, 0.4569346, 0.4839046, 0.5125527, 0.5437932, 0.5805789, 0.6347088", \
              "0.4154466, 0.4710493, 0.5283981, 0.5880724, 0.65072, 0.7173611, 0.7900739, 0.8752678, 0.9984304", \
              "0.4959632, 0.6317457, 0.7723894, 0.9191065, 1.073394, 1.237672, 1.416933, 1.626417, 1.926704", \
              "0.696908, 1.038323, 1.39293, 1.763172, 2.152613, 2.567281, 3.019686, 3.547692, 4.301875");
          }
        }
        fall_transition ("del_7x7_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.001281235, 0.003283128, 0.00841292, 0.02155786, 0.05524138, 0.1415544");
          values ("0.02511681, 0.02918592, 0.03787184, 0.05718466, 0.1051266, 0.2350264, 0.582968", \
            "0.02511702, 0.02918681, 0.03787243, 0.05718448, 0.1051264, 0.2350242, 0.5829681", \
            "0.02511825, 0.02918759, 0.0378725, 0.05718583, 0.105127, 0.235027, 0.5829624", \
            "0.02511977, 0.02918986, 0.03787618, 0.0571884, 0.1051297, 0.2350232, 0.5829607", \
            "0.02512429, 0.02919483, 0.03788097, 0.05719162, 0.1051323, 0.2350275, 0.5829637", \
            "0.02514216, 0.02921372, 0.0378965, 0.05721165, 0.1051483, 0.2350383, 0.5829696", \
            "0.02521702, 0.0292925, 0.03796573, 0.05727318, 0.1051927, 0.2350457, 0.5829773");
          ecsm_waveform_set ("ecsm_thresholds") {
            values ("0.3530299, 0.3590808, 0.3641394, 0.3686446, 0.3727735, 0.3766499, 0.380385, 0.3841976, 0.389301", \
              "0.3563252, 0.3635018, 0.3694573, 0.3746885, 0.3794528, 0.3839185, 0.3882274, 0.3926877, 0.3987579", \
              "0.3625767, 0.3720712, 0.3797505, 0.3864526, 0.3925667, 0.3983237, 0.4039338, 0.409943, 0.4183428", \
              "0.3731044, 0.3868103, 0.3978369, 0.4075737, 0.416616, 0.4253216, 0.4340832, 0.443995, 0.4583651", \
              "0.3901612, 0.4117716, 0.4299001, 0.446699, 0.4630027, 0.4793464, 0.4965237, 0.5168982, 0.5473637", \
              "0.4192203, 0.4583758, 0.4944695, 0.5302015, 0.5665262, 0.604145, 0.6446152, 0.6934022, 0.7669265", \
              "0.472681, 0.558572, 0.6446702, 0.7327291, 0.823349, 0.917615, 1.019149, 1.14154, 1.326014", \
              "0.3553776, 0.3614285, 0.3664869, 0.3709921, 0.3751212, 0.3789976, 0.3827329, 0.3865455, 0.3916496", \
              "0.3586733, 0.3658502, 0.3718058, 0.3770372, 0.3818015, 0.3862672, 0.3905762, 0.395037, 0.4011067", \
              "0.3649285, 0.374423, 0.3821023, 0.388804, 0.3949186, 0.4006755, 0.4062856, 0.4122954, 0.4206943", \
              "0.3754681, 0.3891734, 0.4002012, 0.4099376, 0.4189797, 0.4276854, 0.4364469, 0.4463579, 0.4607282", \
              "0.3925761, 0.4141878, 0.4323151, 0.4491148, 0.4654186, 0.481762, 0.4989392, 0.5193142, 0.549779", \
              "0.4216027, 0.4607624, 0.4968579, 0.5325905, 0.5689157, 0.606533, 0.6470025, 0.6957866, 0.7693186", \
              "0.4745607, 0.5604514, 0.6465496, 0.7346084, 0.8252283, 0.9194945, 1.021028, 1.143419, 1.327893", \
              "0.3613065, 0.3673578, 0.3724164, 0.3769216, 0.3810508, 0.3849274, 0.3886627, 0.392476, 0.3975799", \
              "0.3646022, 0.3717792, 0.3777347, 0.3829662, 0.3877307, 0.3921966, 0.3965057, 0.4009668, 0.4070369", \
              "0.3708594, 0.3803542, 0.3880336, 0.3947357, 0.4008501, 0.4066072, 0.4122174, 0.4182267, 0.4266273", \
              "0.3814039, 0.3951089, 0.4061363, 0.4158733, 0.4249153, 0.4336211, 0.4423833, 0.4522947, 0.4666654", \
              "0.3985348, 0.4201468, 0.4382729, 0.4550729, 0.4713765, 0.4877205, 0.5048979, 0.5252739, 0.555735", \
              "0.4276786, 0.4668385, 0.5029333, 0.5386654, 0.5749902, 0.6126082, 0.6530819, 0.7018655, 0.775396", \
              "0.4806682, 0.5665577, 0.6526533, 0.7407113, 0.8313345, 0.9255957, 1.027136, 1.14952, 1.333997", \
              "0.3758508, 0.3819023, 0.3869614, 0.3914666, 0.395596, 0.3994729, 0.4032085, 0.4070221, 0.4121274", \
              "0.379146, 0.3863232, 0.3922793, 0.3975111, 0.4022759, 0.406742, 0.4110513, 0.4155131, 0.4215839", \
              "0.3854046, 0.3948995, 0.4025797, 0.4092825, 0.415397, 0.4211541, 0.4267647, 0.4327757, 0.4411742", \
              "0.3959505, 0.4096578, 0.4206854, 0.4304225, 0.4394648, 0.4481707, 0.456933, 0.4668462, 0.4812158", \
              "0.4130924, 0.4347072, 0.4528346, 0.4696335, 0.4859373, 0.5022813, 0.5194584, 0.5398369, 0.5702981", \
              "0.4423149, 0.4814759, 0.5175707, 0.5533031, 0.5896282, 0.6272462, 0.6677195, 0.7164991, 0.7900249", \
              "0.4960744, 0.5819529, 0.6680474, 0.7561069, 0.8467264, 0.9409941, 1.042524, 1.164914, 1.349368", \
              "0.402456, 0.4085083, 0.4135676, 0.4180734, 0.4222028, 0.4260803, 0.4298164, 0.4336326, 0.43874", \
              "0.4057533, 0.41293, 0.4188864, 0.4241192, 0.4288842, 0.4333505, 0.4376604, 0.4421248, 0.4481968", \
              "0.4120103, 0.4215065, 0.4291876, 0.43589, 0.4420055, 0.4477629, 0.4533742, 0.4593874, 0.4677887", \
              "0.4225585, 0.4362658, 0.4472944, 0.4570324, 0.466075, 0.4747814, 0.483545, 0.4934574, 0.5078292", \
              "0.4397065, 0.4613216, 0.4794511, 0.4962514, 0.5125558, 0.5289003, 0.5460791, 0.5664539, 0.5969199", \
              "0.4689829, 0.508135, 0.5442293, 0.5799618, 0.6162856, 0.6539045, 0.694378, 0.7431624, 0.8166871", \
              "0.5232766, 0.6091344, 0.6952277, 0.7832868, 0.8739085, 0.9681719, 1.069712, 1.192098, 1.376572", \
              "0.4177374, 0.4237934, 0.4288551, 0.4333613, 0.437494, 0.4413723, 0.4451112, 0.4489356, 0.4540523", \
              "0.4210355, 0.428216, 0.4341751, 0.4394108, 0.444177, 0.4486455, 0.4529576, 0.4574297, 0.4635135", \
              "0.4272927, 0.4367941, 0.444477, 0.4511839, 0.4573005, 0.463059, 0.4686731, 0.4746906, 0.4830924", \
              "0.4378475, 0.4515577, 0.4625913, 0.4723297, 0.4813745, 0.4900823, 0.4988503, 0.5087693, 0.5231395", \
              "0.4550027, 0.4766209, 0.4947537, 0.511556, 0.5278619, 0.5442076, 0.5613885, 0.5817692, 0.61223", \
              "0.4842971, 0.5234518, 0.5595472, 0.5952799, 0.6316045, 0.6692239, 0.7096947, 0.7584901, 0.832016", \
              "0.5392925, 0.6251116, 0.7112021, 0.7992611, 0.889884, 0.9841498, 1.085689, 1.208081, 1.392528", \
              "0.3558176, 0.3618921, 0.3669585, 0.3714783, 0.3756103, 0.3794953, 0.3832449, 0.3871091, 0.3922908", \
              "0.3591291, 0.3663157, 0.3722864, 0.377522, 0.3822947, 0.3867699, 0.3910921, 0.3956082, 0.4017286", \
              "0.3653877, 0.3749019, 0.3825914, 0.3893022, 0.3954241, 0.4011904, 0.4068151, 0.4128676, 0.4213072", \
              "0.375944, 0.389677, 0.4007137, 0.4104608, 0.4195109, 0.4282246, 0.437002, 0.4469501, 0.4613247", \
              "0.3931096, 0.4147516, 0.4328964, 0.449705, 0.4660142, 0.4823637, 0.4995498, 0.5199444, 0.5503851", \
              "0.4224377, 0.4616256, 0.4977275, 0.5334602, 0.5697848, 0.6074063, 0.6478803, 0.6966713, 0.7702029", \
              "0.4784804, 0.5642652, 0.6503511, 0.7384079, 0.8290307, 0.9232941, 1.024843, 1.147242, 1.331683");
          }
        }
      }
    }
  }
}
