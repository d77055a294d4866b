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
  lu_table_template ("del_9x9_1") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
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
      capacitance : 0.002646072;
      rise_capacitance : 0.002646267;
      fall_capacitance : 0.002645878;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("TE_B") {
      direction : "input";
      capacitance : 0.007102528;
      rise_capacitance : 0.007045222;
      fall_capacitance : 0.007159833;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Z") {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      capacitance : 0.009362472;
      rise_capacitance : 0.009753944;
      fall_capacitance : 0.008971;
      max_capacitance : 0.2831877;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.08826423, 0.1235585, 0.1805238, 0.2747576, 0.4336379, 0.5690194, 0.7041412, 0.9352063, 1.166169", \
            "0.09882639, 0.1341203, 0.1911739, 0.2855764, 0.4443828, 0.5794915, 0.7143186, 0.9448979, 1.175691", \
            "0.1187646, 0.153564, 0.2102503, 0.3047624, 0.4640457, 0.5995353, 0.7346964, 0.9657434, 1.196428", \
            "0.1616123, 0.1958857, 0.2517962, 0.3460823, 0.5056334, 0.6413787, 0.7767416, 1.008058, 1.239036", \
            "0.1968251, 0.231503, 0.2869875, 0.3809108, 0.5402814, 0.6760788, 0.8115404, 1.043053, 1.274247", \
            "0.2210923, 0.2567432, 0.3119024, 0.4054525, 0.5647195, 0.7004507, 0.8359079, 1.067462, 1.298721", \
            "0.243197, 0.2806504, 0.3356872, 0.4287412, 0.5877643, 0.7235145, 0.8589032, 1.090441, 1.321714", \
            "0.2585507, 0.2981183, 0.3533112, 0.4459365, 0.6046183, 0.7402784, 0.8757558, 1.10723, 1.338482", \
            "0.2765633, 0.3205119, 0.3767619, 0.4687228, 0.6267617, 0.7621557, 0.8974728, 1.129007, 1.360277");
        }
        cell_fall ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.1296132, 0.15002, 0.1755202, 0.2114654, 0.2672901, 0.3142144, 0.3605074, 0.4394828, 0.5183871", \
            "0.1413808, 0.1618697, 0.1874993, 0.223636, 0.2795882, 0.3259361, 0.3718812, 0.4501802, 0.528298", \
            "0.1651406, 0.1855803, 0.2112093, 0.2474089, 0.3035185, 0.3500378, 0.3961687, 0.4748532, 0.5533883", \
            "0.2288648, 0.2491742, 0.2747942, 0.3110981, 0.367385, 0.4140558, 0.460367, 0.5394232, 0.6183755", \
            "0.3059923, 0.3276459, 0.3539878, 0.3906294, 0.447057, 0.4937435, 0.5400332, 0.6190028, 0.6978393", \
            "0.3705054, 0.3944295, 0.4225964, 0.4605327, 0.5176027, 0.5643321, 0.6106075, 0.6895913, 0.7684894", \
            "0.4424761, 0.4689854, 0.4995785, 0.5392234, 0.5972882, 0.6443639, 0.690795, 0.7697231, 0.8485213", \
            "0.5061195, 0.5348295, 0.5677563, 0.6092424, 0.6683609, 0.7156641, 0.7621289, 0.8412042, 0.9200828", \
            "0.6177701, 0.6500488, 0.6870632, 0.7324025, 0.793921, 0.8418625, 0.8884807, 0.9674485, 1.046227");
        }
        rise_transition ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.03865594, 0.08157791, 0.1555386, 0.2818306, 0.4976727, 0.6823458, 0.8669876, 1.183116, 1.499223", \
            "0.03865559, 0.08158048, 0.1555374, 0.2818335, 0.4976652, 0.6823469, 0.8669916, 1.183124, 1.499251", \
            "0.03869655, 0.08160153, 0.1555376, 0.2818361, 0.4976684, 0.6823426, 0.8669788, 1.183114, 1.499253", \
            "0.04094922, 0.08242228, 0.1556864, 0.2818398, 0.49767, 0.6823462, 0.8669921, 1.183131, 1.499246", \
            "0.04516394, 0.08452724, 0.1566359, 0.2822301, 0.4977714, 0.6823548, 0.8669885, 1.183121, 1.499247", \
            "0.04960862, 0.08701748, 0.1575482, 0.2827608, 0.4981126, 0.6826017, 0.8671058, 1.183122, 1.499248", \
            "0.05512766, 0.09075948, 0.1590548, 0.2833279, 0.4985458, 0.6829592, 0.8674232, 1.183349, 1.499314", \
            "0.06022498, 0.09490557, 0.1608936, 0.2839549, 0.498974, 0.683308, 0.8677238, 1.183603, 1.499547", \
            "0.06931194, 0.1036398, 0.1654765, 0.2855308, 0.499634, 0.6839372, 0.8683325, 1.184086, 1.499945");
        }
        fall_transition ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.03165424, 0.0459085, 0.06876832, 0.1077785, 0.1762063, 0.2361474, 0.2968056, 0.4014643, 0.5065251", \
            "0.03165472, 0.04591085, 0.06876176, 0.1077644, 0.1762042, 0.2361608, 0.2968076, 0.401415, 0.506576", \
            "0.03167014, 0.04595191, 0.06880765, 0.1078004, 0.1762403, 0.2361816, 0.2968073, 0.4014554, 0.5065756", \
            "0.0319124, 0.04625113, 0.06904545, 0.1079113, 0.1762644, 0.2361797, 0.2967868, 0.4014501, 0.5065813", \
            "0.03722527, 0.0504984, 0.07182089, 0.1094102, 0.1769252, 0.2365394, 0.2969974, 0.4015227, 0.5065967", \
            "0.04357435, 0.05709219, 0.07757187, 0.1137208, 0.1793576, 0.2380315, 0.2979425, 0.4019529, 0.5068004", \
            "0.05081602, 0.06506882, 0.08502326, 0.1195679, 0.1834515, 0.2410505, 0.3001303, 0.4032764, 0.5075386", \
            "0.0572442, 0.07235548, 0.09229937, 0.1256394, 0.1875281, 0.2441218, 0.3025418, 0.4048114, 0.5087084", \
            "0.06839588, 0.08507564, 0.1058136, 0.1377581, 0.1963045, 0.2506039, 0.3074934, 0.4082088, 0.5111599");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : "negative_unate";
        timing_type : "three_state_enable";
        cell_rise ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.04559985, 0.0778155, 0.1313623, 0.2230234, 0.3800916, 0.5149854, 0.6496784, 0.8802843, 1.110893", \
            "0.05904194, 0.09133493, 0.1450327, 0.2368852, 0.3939946, 0.5283769, 0.6626808, 0.8926074, 1.122564", \
            "0.08067498, 0.1134009, 0.1671709, 0.2591176, 0.416435, 0.5510623, 0.685642, 0.9160022, 1.146203", \
            "0.1217603, 0.1631311, 0.220032, 0.3122935, 0.469799, 0.6045245, 0.73921, 0.9697967, 1.200347", \
            "0.160906, 0.2149119, 0.2833355, 0.3803497, 0.5383423, 0.6732413, 0.8080298, 1.038731, 1.269374", \
            "0.1914481, 0.2581093, 0.3381732, 0.4461888, 0.6066126, 0.741779, 0.876718, 1.107575, 1.338312", \
            "0.2231769, 0.3054404, 0.4006104, 0.52305, 0.6944165, 0.8301066, 0.9653288, 1.196458, 1.427346", \
            "0.2489497, 0.3459817, 0.4559066, 0.5927874, 0.7784012, 0.9180033, 1.053611, 1.285111, 1.516215", \
            "0.2884411, 0.4132208, 0.5511402, 0.7166428, 0.9305198, 1.085943, 1.228779, 1.461684, 1.693385");
        }
        cell_fall ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.08891687, 0.1049377, 0.127634, 0.1620921, 0.2174366, 0.2643397, 0.3109118, 0.3901103, 0.4690206", \
            "0.0997082, 0.1157687, 0.1385408, 0.1731815, 0.2286721, 0.2750742, 0.3211648, 0.3997255, 0.4784292", \
            "0.1237209, 0.1397911, 0.162588, 0.1972993, 0.252999, 0.2996577, 0.3460552, 0.425282, 0.5045157", \
            "0.1844828, 0.2012323, 0.2243025, 0.2591513, 0.3148875, 0.361505, 0.4078053, 0.4867836, 0.5656029", \
            "0.2455662, 0.2644321, 0.2888823, 0.3246899, 0.3810273, 0.4278413, 0.4742853, 0.5535484, 0.632702", \
            "0.2955174, 0.3164845, 0.3424276, 0.3792262, 0.4362176, 0.4833131, 0.5299217, 0.6092822, 0.6884316", \
            "0.3510544, 0.374462, 0.4024266, 0.4406233, 0.4985038, 0.5458711, 0.5926141, 0.6722047, 0.7515052", \
            "0.40027, 0.4258064, 0.4557278, 0.4953972, 0.554255, 0.6019498, 0.6488292, 0.7285025, 0.8079126", \
            "0.487403, 0.5164997, 0.549957, 0.592604, 0.6535454, 0.7019775, 0.7492142, 0.8290833, 0.908681");
        }
        rise_transition ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.03836683, 0.08131785, 0.1551917, 0.2816754, 0.4976492, 0.682348, 0.8669895, 1.183134, 1.49924", \
            "0.03842621, 0.08135215, 0.1552067, 0.2816855, 0.4976511, 0.6823429, 0.8669913, 1.183133, 1.499232", \
            "0.04042307, 0.08178177, 0.15524, 0.2816836, 0.4976524, 0.6823474, 0.8669928, 1.183116, 1.499247", \
            "0.05473977, 0.09302476, 0.160121, 0.2820704, 0.4976381, 0.6823369, 0.8669905, 1.183134, 1.499249", \
            "0.07477979, 0.1159353, 0.1786053, 0.2914388, 0.4987096, 0.6823308, 0.8669903, 1.183131, 1.499231", \
            "0.09493293, 0.1387267, 0.2033821, 0.3088726, 0.5066357, 0.6847051, 0.8670833, 1.183118, 1.499253", \
            "0.1203918, 0.1676253, 0.2351718, 0.3393753, 0.5250082, 0.6959191, 0.8726523, 1.183385, 1.499243", \
            "0.1450977, 0.1956603, 0.2663706, 0.3728231, 0.5500795, 0.7139315, 0.8851425, 1.188471, 1.499714", \
            "0.192779, 0.2494048, 0.3266036, 0.4383891, 0.6139581, 0.7645852, 0.924995, 1.213838, 1.51375");
        }
        fall_transition ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.02232549, 0.03823325, 0.06320226, 0.1043154, 0.1745922, 0.2352762, 0.2963146, 0.4012823, 0.506501", \
            "0.02232464, 0.0382225, 0.06318765, 0.1043275, 0.1745961, 0.2352607, 0.2963041, 0.4012533, 0.506525", \
            "0.02233242, 0.03821696, 0.06319786, 0.1043287, 0.174599, 0.2352689, 0.296305, 0.401272, 0.5064769", \
            "0.02428598, 0.03942836, 0.06379347, 0.1045972, 0.1747051, 0.2353391, 0.2963685, 0.4012437, 0.5065242", \
            "0.02901032, 0.04352927, 0.06691465, 0.106696, 0.1758798, 0.2360546, 0.2967415, 0.4014343, 0.5066067", \
            "0.03344142, 0.04770168, 0.07032796, 0.1091041, 0.1774493, 0.2371808, 0.2975889, 0.4019803, 0.506911", \
            "0.03859081, 0.05284875, 0.07491733, 0.1125052, 0.1794944, 0.2386651, 0.2987686, 0.4026556, 0.5073653", \
            "0.04319404, 0.05758712, 0.0794193, 0.1161072, 0.181715, 0.2401999, 0.2998944, 0.4034957, 0.5079103", \
            "0.05112672, 0.06591613, 0.08780972, 0.1234419, 0.1867753, 0.2437917, 0.3024242, 0.4050147, 0.5089181");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : "positive_unate";
        timing_type : "three_state_disable";
        cell_rise ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.05040367, 0.06142409, 0.07808757, 0.1053913, 0.1514803, 0.190721, 0.2298987, 0.2969185, 0.3638905", \
            "0.06037175, 0.07133151, 0.08815995, 0.1156767, 0.1619553, 0.2013176, 0.2405803, 0.3077037, 0.3747596", \
            "0.07543217, 0.08632835, 0.1029397, 0.1304044, 0.1767866, 0.2162252, 0.2555428, 0.3227264, 0.3898162", \
            "0.09474806, 0.1055964, 0.1230679, 0.1500988, 0.1958829, 0.2351921, 0.2744473, 0.3415933, 0.4086797", \
            "0.1084126, 0.1179289, 0.1345883, 0.1623822, 0.2074827, 0.2462869, 0.2852382, 0.3521127, 0.4190831", \
            "0.1152518, 0.1244836, 0.1399429, 0.1675239, 0.2126475, 0.2510347, 0.2897001, 0.3562268, 0.4229347", \
            "0.1181517, 0.1274542, 0.1421935, 0.1684469, 0.2139169, 0.2519153, 0.2902024, 0.3562978, 0.4227342", \
            "0.1167299, 0.1262253, 0.140761, 0.1659091, 0.2110892, 0.2490043, 0.2869549, 0.3526093, 0.4187542", \
            "0.1057399, 0.1156637, 0.1303617, 0.1543135, 0.1976634, 0.2357833, 0.273405, 0.338236, 0.4037836");
        }
        cell_fall ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.03480843, 0.04765422, 0.06858566, 0.1021112, 0.1577354, 0.2049138, 0.251937, 0.3322691, 0.4124931", \
            "0.02505237, 0.03746169, 0.05630227, 0.08987724, 0.1455092, 0.192613, 0.2395774, 0.3198647, 0.400078", \
            "0.004221158, 0.01842203, 0.03930167, 0.07111257, 0.1267119, 0.1738219, 0.2207546, 0.3009893, 0.3811497", \
            "-0.04967266, -0.03207492, -0.007986536, 0.02686906, 0.08170975, 0.1273217, 0.1748988, 0.2552025, 0.3351932", \
            "-0.1246125, -0.1030975, -0.07352453, -0.0328845, 0.0254655, 0.07197989, 0.1174479, 0.1965259, 0.2768504", \
            "-0.2019095, -0.1777362, -0.1438444, -0.09724685, -0.03264251, 0.01610581, 0.06257583, 0.1402905, 0.2190868", \
            "-0.3033633, -0.2767973, -0.2387143, -0.1856481, -0.1126752, -0.05919258, -0.009966024, 0.06977562, 0.147377", \
            "-0.4056434, -0.3773454, -0.3361044, -0.2777915, -0.1972736, -0.1388053, -0.08580775, -0.002227626, 0.07699935", \
            "-0.6114187, -0.5807067, -0.5349399, -0.4686759, -0.3756717, -0.3081369, -0.2475202, -0.1539431, -0.0683429");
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
