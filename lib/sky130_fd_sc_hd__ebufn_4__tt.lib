/* written by `dose-trace build`: one cell of the full build's library, committed in lib/ as a sample that signoff's rebuilt check compares with each new build; do not edit */
library ("dose_trace__tt") {
  /* trap densities in cm^-2 of corner tt (process tt)
       nfet_01v8: dn_ot 0, dn_it 0, dn_sw 0
       nfet_01v8_lvt: dn_ot 0, dn_it 0, dn_sw 0
       nfet_g5v0d10v5: dn_ot 0, dn_it 0, dn_sw 0
       pfet_01v8_hvt: dn_ot 0, dn_it 0, dn_sw 0
       special_nfet_01v8: dn_ot 0, dn_it 0, dn_sw 0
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
  operating_conditions ("tt") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt";
  dn_ot_nfet_01v8 : 0;
  dn_it_nfet_01v8 : 0;
  dn_sw_nfet_01v8 : 0;
  dn_ot_nfet_01v8_lvt : 0;
  dn_it_nfet_01v8_lvt : 0;
  dn_sw_nfet_01v8_lvt : 0;
  dn_ot_nfet_g5v0d10v5 : 0;
  dn_it_nfet_g5v0d10v5 : 0;
  dn_sw_nfet_g5v0d10v5 : 0;
  dn_ot_pfet_01v8_hvt : 0;
  dn_it_pfet_01v8_hvt : 0;
  dn_sw_pfet_01v8_hvt : 0;
  dn_ot_special_nfet_01v8 : 0;
  dn_it_special_nfet_01v8 : 0;
  dn_sw_special_nfet_01v8 : 0;
  lu_table_template ("del_10x9_1") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
    index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
  }
  cell ("sky130_fd_sc_hd__ebufn_4") {
    area : 16.2656;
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
    pin ("A") {
      direction : "input";
      capacitance : 0.002646222;
      rise_capacitance : 0.002646756;
      fall_capacitance : 0.002645689;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("TE_B") {
      direction : "input";
      capacitance : 0.007102417;
      rise_capacitance : 0.0070455;
      fall_capacitance : 0.007159333;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Z") {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      capacitance : 0.009361889;
      rise_capacitance : 0.009752167;
      fall_capacitance : 0.008971611;
      max_capacitance : 0.2831738;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.08825, 0.1235165, 0.1804752, 0.2747571, 0.4337452, 0.5691866, 0.7042349, 0.9354126, 1.166658", \
            "0.09120428, 0.1265282, 0.1835517, 0.2777334, 0.436326, 0.5713509, 0.7064465, 0.937662, 1.168988", \
            "0.09883411, 0.1341229, 0.191166, 0.285533, 0.4442423, 0.579264, 0.7140341, 0.944874, 1.17574", \
            "0.1187748, 0.1535732, 0.210264, 0.3047917, 0.464092, 0.5995537, 0.7346894, 0.9656344, 1.196047", \
            "0.1616234, 0.1958978, 0.2518092, 0.3461005, 0.5056613, 0.6414044, 0.7767658, 1.008056, 1.238973", \
            "0.1968355, 0.2315151, 0.2870023, 0.3809326, 0.5403115, 0.6761195, 0.8115829, 1.043104, 1.274313", \
            "0.2211016, 0.2567554, 0.3119187, 0.4054715, 0.5647526, 0.7004931, 0.8359603, 1.067533, 1.298793", \
            "0.2432076, 0.2806617, 0.3357031, 0.4287586, 0.587796, 0.7235557, 0.8589585, 1.090515, 1.321801", \
            "0.2585611, 0.2981292, 0.3533266, 0.4459575, 0.6046513, 0.7403204, 0.8758052, 1.107301, 1.338578", \
            "0.2765762, 0.32052, 0.3767772, 0.468742, 0.626792, 0.7621978, 0.8975287, 1.129084, 1.360382");
        }
        cell_fall ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.1295861, 0.1499685, 0.17539, 0.2114565, 0.2675671, 0.3142829, 0.36052, 0.4395403, 0.5184432", \
            "0.1327464, 0.1531997, 0.1787325, 0.2146676, 0.2702608, 0.3166799, 0.3626151, 0.4412909, 0.5208533", \
            "0.1413738, 0.1618584, 0.1874714, 0.2235658, 0.2793908, 0.3256126, 0.3713686, 0.449342, 0.5278413", \
            "0.1651371, 0.1855761, 0.2112005, 0.2473883, 0.3034534, 0.3499085, 0.3959546, 0.4744702, 0.5528474", \
            "0.2288623, 0.2491737, 0.2747949, 0.3111053, 0.3674009, 0.4140876, 0.4603976, 0.5394596, 0.6184176", \
            "0.3059883, 0.327645, 0.3539912, 0.390637, 0.4470743, 0.4937479, 0.540028, 0.6189438, 0.6976493", \
            "0.370501, 0.3944264, 0.4225976, 0.4605412, 0.5176269, 0.5643722, 0.6106487, 0.6896459, 0.7685582", \
            "0.442473, 0.4689814, 0.4995809, 0.5392314, 0.5973153, 0.6444, 0.690849, 0.7698033, 0.8486214", \
            "0.506116, 0.5348271, 0.5677505, 0.6092497, 0.6683845, 0.7157064, 0.7621857, 0.8412855, 0.9201796", \
            "0.6177668, 0.6500454, 0.6870616, 0.7324006, 0.7939413, 0.8418998, 0.8885408, 0.967529, 1.046335");
        }
        rise_transition ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.03866514, 0.08158884, 0.1555457, 0.2818478, 0.4976913, 0.6823717, 0.8670042, 1.183144, 1.49929", \
            "0.03866469, 0.08159089, 0.1555524, 0.2818511, 0.4976907, 0.6823759, 0.8670312, 1.183177, 1.499303", \
            "0.03866423, 0.08159051, 0.155553, 0.2818489, 0.4976995, 0.6823838, 0.8670305, 1.183179, 1.499301", \
            "0.03870534, 0.08161232, 0.1555478, 0.28185, 0.4976957, 0.6823833, 0.8670121, 1.183172, 1.499288", \
            "0.04096844, 0.0824399, 0.1556967, 0.2818518, 0.497688, 0.6823818, 0.8670226, 1.183181, 1.499292", \
            "0.04517862, 0.08453651, 0.1566517, 0.282255, 0.4977926, 0.6823708, 0.8670062, 1.183173, 1.49931", \
            "0.04962924, 0.08704091, 0.1575687, 0.2827806, 0.4981423, 0.6826142, 0.8671396, 1.183185, 1.499315", \
            "0.05515288, 0.09078646, 0.1590813, 0.2833436, 0.4985719, 0.6829813, 0.8674454, 1.183397, 1.499361", \
            "0.06024739, 0.09492974, 0.1609194, 0.2839712, 0.4990153, 0.6833248, 0.8677432, 1.183614, 1.499569", \
            "0.06934759, 0.103642, 0.1655098, 0.2855598, 0.4996438, 0.6839766, 0.8683717, 1.184148, 1.500019");
        }
        fall_transition ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.03165948, 0.04591747, 0.06880527, 0.1077885, 0.1762854, 0.2362367, 0.296871, 0.4015627, 0.5065671", \
            "0.03165498, 0.04592643, 0.06878661, 0.1077971, 0.1762872, 0.2362231, 0.2968882, 0.4015037, 0.5067039", \
            "0.03166191, 0.04592402, 0.06879699, 0.1078121, 0.1762827, 0.2362232, 0.2968779, 0.4015292, 0.5066733", \
            "0.03168039, 0.04596529, 0.06883445, 0.107832, 0.1762546, 0.2362301, 0.2968598, 0.401512, 0.5066931", \
            "0.03192921, 0.04626996, 0.06906258, 0.1079542, 0.1762939, 0.236222, 0.2968496, 0.4015597, 0.506599", \
            "0.0372287, 0.05053429, 0.07185231, 0.1094525, 0.1770181, 0.2365952, 0.297078, 0.4016508, 0.5066884", \
            "0.04357791, 0.05710835, 0.07761881, 0.1137751, 0.1794788, 0.2381611, 0.2979944, 0.4020713, 0.5068427", \
            "0.05082609, 0.06509809, 0.08506565, 0.1196232, 0.1835457, 0.2411221, 0.300257, 0.4034206, 0.5077096", \
            "0.05724861, 0.07236439, 0.09233181, 0.1257148, 0.1876369, 0.244226, 0.302624, 0.4049166, 0.5088408", \
            "0.06840371, 0.08509163, 0.1058552, 0.1378439, 0.1964439, 0.2508025, 0.3076271, 0.4083695, 0.5112777");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : "negative_unate";
        timing_type : "three_state_enable";
        cell_rise ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.04858364, 0.08054595, 0.134, 0.2257695, 0.3830185, 0.5176742, 0.6523414, 0.8829296, 1.113521", \
            "0.05244551, 0.08444107, 0.1379901, 0.2296069, 0.3864378, 0.5207111, 0.6551985, 0.8858266, 1.116433", \
            "0.06218551, 0.09419779, 0.1478627, 0.239702, 0.3967337, 0.5310516, 0.665241, 0.8949788, 1.124786", \
            "0.08479022, 0.1170797, 0.1708057, 0.2627655, 0.4200804, 0.5546599, 0.6891609, 0.9193997, 1.149371", \
            "0.1281211, 0.1680224, 0.2242149, 0.3164318, 0.4739267, 0.6086474, 0.7433325, 0.9738986, 1.204415", \
            "0.1697406, 0.2212632, 0.2883456, 0.3847238, 0.5426646, 0.6775462, 0.812322, 1.043003, 1.273603", \
            "0.202612, 0.2658647, 0.3440033, 0.4509557, 0.6110392, 0.7461737, 0.8810923, 1.111921, 1.342624", \
            "0.2371504, 0.3149362, 0.4074457, 0.528411, 0.6989305, 0.8345695, 0.9697609, 1.200857, 1.431714", \
            "0.2655787, 0.3571248, 0.4637314, 0.59872, 0.783257, 0.9225165, 1.058095, 1.289548, 1.520606", \
            "0.3101147, 0.4274462, 0.5608678, 0.7237049, 0.9360494, 1.090906, 1.233407, 1.466184, 1.697837");
        }
        cell_fall ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.09149448, 0.1075128, 0.1302163, 0.1649108, 0.2205909, 0.2672762, 0.3136582, 0.3928625, 0.4720538", \
            "0.09410693, 0.1101526, 0.1329272, 0.1674898, 0.2227387, 0.2688527, 0.314972, 0.3942201, 0.4734468", \
            "0.1023351, 0.1184041, 0.1412306, 0.1759164, 0.231368, 0.2776681, 0.3235902, 0.4022989, 0.4808748", \
            "0.1263907, 0.1424759, 0.1653453, 0.2001497, 0.255934, 0.3026017, 0.3489873, 0.4282117, 0.5074474", \
            "0.1876134, 0.2042502, 0.2273416, 0.2622519, 0.3180318, 0.3645949, 0.4108116, 0.4895913, 0.5681385", \
            "0.2497148, 0.2683188, 0.2927069, 0.3285397, 0.3849024, 0.4316932, 0.4781001, 0.5572612, 0.6362787", \
            "0.3005843, 0.3211784, 0.3469652, 0.3837492, 0.4407487, 0.487806, 0.5343465, 0.6135861, 0.6926383", \
            "0.3571724, 0.380106, 0.4078151, 0.4459405, 0.5037893, 0.5510912, 0.5977577, 0.6771754, 0.7563429", \
            "0.407307, 0.4322952, 0.4618952, 0.5014407, 0.5602185, 0.6078142, 0.6545852, 0.7340709, 0.8132963", \
            "0.4959896, 0.5244457, 0.557482, 0.5999094, 0.6606749, 0.7089551, 0.7560514, 0.8356984, 0.914955");
        }
        rise_transition ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.03864787, 0.0811224, 0.1550462, 0.281689, 0.4976652, 0.6823808, 0.8670107, 1.183169, 1.499296", \
            "0.0386451, 0.08112405, 0.1550657, 0.2816988, 0.4976648, 0.6823779, 0.867025, 1.183181, 1.499307", \
            "0.03862207, 0.08111901, 0.155089, 0.2817029, 0.4976778, 0.6823809, 0.8670306, 1.183181, 1.499294", \
            "0.03982811, 0.0813654, 0.1550909, 0.2816953, 0.497665, 0.6823797, 0.8670207, 1.183167, 1.499299", \
            "0.05219164, 0.090958, 0.1590653, 0.2819332, 0.49767, 0.682371, 0.8670061, 1.183167, 1.499277", \
            "0.06976168, 0.1122257, 0.1761542, 0.2903895, 0.4984976, 0.6823528, 0.8670113, 1.183172, 1.499307", \
            "0.08760964, 0.1335302, 0.1997544, 0.3068965, 0.5058737, 0.6844174, 0.86709, 1.183185, 1.499315", \
            "0.1102483, 0.1606044, 0.2302117, 0.3361812, 0.5235537, 0.6950856, 0.8722348, 1.18332, 1.499312", \
            "0.1322263, 0.1869099, 0.2601874, 0.3687576, 0.5478792, 0.7125921, 0.8843, 1.188153, 1.499681", \
            "0.1744718, 0.2373386, 0.3182302, 0.4326612, 0.6104154, 0.7621672, 0.9232918, 1.21284, 1.513242");
        }
        fall_transition ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.0220339, 0.03815656, 0.06325083, 0.104413, 0.1746579, 0.2353558, 0.2963374, 0.4013736, 0.5065184", \
            "0.0220366, 0.03814977, 0.06325006, 0.1044137, 0.1746686, 0.235306, 0.2964017, 0.401332, 0.5066437", \
            "0.02203408, 0.03815978, 0.06324182, 0.1043999, 0.1746754, 0.2353082, 0.2964005, 0.4013525, 0.5066392", \
            "0.02204045, 0.03817308, 0.06325661, 0.1044016, 0.1746697, 0.2353561, 0.2963701, 0.4013138, 0.5066413", \
            "0.02366882, 0.03912618, 0.0637202, 0.1046477, 0.1747521, 0.2354241, 0.2963723, 0.4013776, 0.5066585", \
            "0.02800184, 0.04290262, 0.0665887, 0.1065774, 0.1758261, 0.2360835, 0.2968212, 0.4015375, 0.5066795", \
            "0.03215472, 0.04680644, 0.06977247, 0.1088178, 0.1773388, 0.2371207, 0.2976186, 0.4019999, 0.507018", \
            "0.03701168, 0.05166997, 0.07410881, 0.1120106, 0.1792519, 0.2385881, 0.298735, 0.4027407, 0.5074617", \
            "0.04135894, 0.05618615, 0.07836734, 0.1154156, 0.1814717, 0.2400818, 0.2998665, 0.403536, 0.5079788", \
            "0.04890702, 0.06419475, 0.08642966, 0.1224229, 0.1861695, 0.2434714, 0.302309, 0.4050433, 0.5090751");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : "positive_unate";
        timing_type : "three_state_disable";
        cell_rise ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.05040638, 0.06142636, 0.07808966, 0.1053933, 0.1514823, 0.1907229, 0.2299007, 0.2969204, 0.3638924", \
            "0.05317912, 0.06424967, 0.08100348, 0.1083791, 0.1545372, 0.1938366, 0.2330444, 0.3000702, 0.3670271", \
            "0.06037442, 0.07133379, 0.08816206, 0.1156788, 0.1619573, 0.2013195, 0.2405822, 0.3077056, 0.3747615", \
            "0.07543488, 0.0863306, 0.1029418, 0.1304065, 0.1767887, 0.2162271, 0.2555447, 0.3227284, 0.3898181", \
            "0.09475045, 0.1055988, 0.12307, 0.1501008, 0.1958849, 0.2351941, 0.2744493, 0.3415952, 0.4086816", \
            "0.1084148, 0.117931, 0.1345905, 0.1623842, 0.2074847, 0.2462888, 0.2852401, 0.3521146, 0.419085", \
            "0.115254, 0.1244856, 0.139945, 0.167526, 0.2126495, 0.2510366, 0.289702, 0.3562287, 0.4229366", \
            "0.1181539, 0.1274561, 0.1421955, 0.1684489, 0.2139189, 0.2519172, 0.2902043, 0.3562997, 0.4227361", \
            "0.1167322, 0.1262273, 0.1407628, 0.1659111, 0.2110912, 0.2490062, 0.2869568, 0.3526112, 0.4187561", \
            "0.1057423, 0.1156658, 0.1303635, 0.1543153, 0.1976653, 0.2357851, 0.2734069, 0.3382379, 0.4037855");
        }
        cell_fall ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.03480743, 0.04765326, 0.06858477, 0.1021104, 0.1577346, 0.204913, 0.2519362, 0.3322682, 0.4124923", \
            "0.03191498, 0.04406892, 0.06468582, 0.09826633, 0.1538438, 0.2009814, 0.247991, 0.3283647, 0.4086699", \
            "0.02505127, 0.03746082, 0.0563014, 0.08987638, 0.1455084, 0.1926122, 0.2395766, 0.3198638, 0.4000772", \
            "0.004219958, 0.01842103, 0.03930079, 0.07111175, 0.1267111, 0.1738211, 0.2207538, 0.3009885, 0.3811489", \
            "-0.04967419, -0.03207613, -0.007987516, 0.0268682, 0.08170895, 0.1273209, 0.1748979, 0.2552017, 0.3351924", \
            "-0.1246143, -0.103099, -0.07352571, -0.03288546, 0.02546466, 0.07197909, 0.1174471, 0.1965251, 0.2768495", \
            "-0.2019115, -0.1777379, -0.1438457, -0.09724794, -0.03264341, 0.01610499, 0.06257502, 0.1402897, 0.2190859", \
            "-0.3033655, -0.2767992, -0.2387158, -0.1856493, -0.1126762, -0.05919347, -0.009966859, 0.06977482, 0.1473763", \
            "-0.4056457, -0.3773474, -0.3361061, -0.2777929, -0.1972747, -0.1388063, -0.08580864, -0.002228449, 0.07699856", \
            "-0.6114213, -0.5807089, -0.5349418, -0.4686774, -0.375673, -0.308138, -0.2475213, -0.153944, -0.06834374");
        }
        rise_transition ("scalar") {
          values ("0");
        }
        fall_transition ("scalar") {
          values ("0");
        }
      }
    }
  }
}
