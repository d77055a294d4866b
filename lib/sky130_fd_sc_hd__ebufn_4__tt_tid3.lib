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
      capacitance : 0.002614458;
      rise_capacitance : 0.00261475;
      fall_capacitance : 0.002614167;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("TE_B") {
      direction : "input";
      capacitance : 0.00681225;
      rise_capacitance : 0.006726889;
      fall_capacitance : 0.006897611;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Z") {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      capacitance : 0.009121333;
      rise_capacitance : 0.008907889;
      fall_capacitance : 0.009334778;
      max_capacitance : 0.1615387;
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
          values ("0.1221957, 0.1864099, 0.2910446, 0.4637662, 0.7543464, 1.001672, 1.248508, 1.670558, 2.09243", \
            "0.1308386, 0.194942, 0.2995545, 0.4724019, 0.7629228, 1.010018, 1.256565, 1.678274, 2.099825", \
            "0.1465457, 0.2095542, 0.3134623, 0.4865201, 0.7777631, 1.025326, 1.272204, 1.694193, 2.115736", \
            "0.1732674, 0.2347594, 0.3374172, 0.5102775, 0.8022925, 1.050517, 1.297962, 1.720755, 2.142921", \
            "0.1856947, 0.2464638, 0.3485085, 0.5206147, 0.8125545, 1.060996, 1.308681, 1.731833, 2.1543", \
            "0.186526, 0.2469055, 0.3482037, 0.5201617, 0.8117413, 1.060184, 1.307949, 1.731272, 2.153896", \
            "0.1777823, 0.2380256, 0.3386351, 0.5099678, 0.8014838, 1.0498, 1.297557, 1.720964, 2.143698", \
            "0.1618116, 0.2221733, 0.3222558, 0.4930422, 0.7843173, 1.032632, 1.280319, 1.703722, 2.126504", \
            "0.1158686, 0.1769836, 0.2762998, 0.4462004, 0.7367053, 0.9849057, 1.232723, 1.656023, 2.078796");
        }
        cell_fall ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.1716644, 0.198729, 0.2296733, 0.2692167, 0.326212, 0.3721885, 0.416881, 0.4922112, 0.5671475", \
            "0.1842367, 0.2114212, 0.2425033, 0.2823756, 0.3394848, 0.3847975, 0.4289893, 0.5033735, 0.5776307", \
            "0.2115414, 0.2386492, 0.2697212, 0.3096506, 0.3669183, 0.4123962, 0.4567073, 0.5315593, 0.60596", \
            "0.2865971, 0.3136263, 0.3446843, 0.3846644, 0.4420443, 0.487646, 0.532104, 0.6072607, 0.6820269", \
            "0.3854031, 0.4123474, 0.4434514, 0.4835336, 0.5410147, 0.5866842, 0.6312077, 0.7064993, 0.7814245", \
            "0.4820067, 0.5098013, 0.5413537, 0.5817221, 0.639356, 0.6850613, 0.7295927, 0.804885, 0.8797764", \
            "0.596705, 0.627861, 0.6622608, 0.7043032, 0.7625658, 0.8083736, 0.8529179, 0.9281347, 1.002956", \
            "0.702748, 0.7367741, 0.7742781, 0.819281, 0.8793437, 0.9255361, 0.970154, 1.045346, 1.120126", \
            "0.8985229, 0.9372081, 0.9800029, 1.030573, 1.095056, 1.142788, 1.1881, 1.263654, 1.338357");
        }
        rise_transition ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.06915311, 0.1460206, 0.2768013, 0.4999804, 0.8816793, 1.208357, 1.534997, 2.09429, 2.653544", \
            "0.0691533, 0.1460204, 0.2768024, 0.4999773, 0.8816741, 1.208359, 1.534999, 2.094279, 2.653545", \
            "0.06915938, 0.1460154, 0.2768025, 0.4999814, 0.8816798, 1.208355, 1.534997, 2.094288, 2.653555", \
            "0.07051674, 0.1463613, 0.2767993, 0.4999776, 0.881675, 1.208354, 1.534999, 2.094291, 2.653549", \
            "0.07259674, 0.1475984, 0.2776219, 0.5002718, 0.8816799, 1.208358, 1.534998, 2.094289, 2.653556", \
            "0.07492129, 0.1485999, 0.2784473, 0.5008821, 0.8819941, 1.208357, 1.534998, 2.094291, 2.653542", \
            "0.07814388, 0.1501181, 0.2790524, 0.5016413, 0.8825412, 1.208865, 1.535237, 2.094295, 2.653555", \
            "0.08155739, 0.1518109, 0.2797754, 0.5021298, 0.8830699, 1.209302, 1.535642, 2.09455, 2.653559", \
            "0.08876959, 0.155659, 0.2814062, 0.5029935, 0.883987, 1.210137, 1.536358, 2.095182, 2.654128");
        }
        fall_transition ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.04471147, 0.06096024, 0.0839902, 0.1212985, 0.1860632, 0.2431232, 0.3013532, 0.4027974, 0.505558", \
            "0.04471068, 0.06095769, 0.08398228, 0.1212909, 0.1860482, 0.2431283, 0.3013517, 0.4027565, 0.5055557", \
            "0.04471948, 0.06097821, 0.08399844, 0.1212942, 0.1860396, 0.243118, 0.3013528, 0.4027562, 0.5055232", \
            "0.04478199, 0.06111407, 0.08412345, 0.1213501, 0.1860887, 0.243138, 0.3013331, 0.4027523, 0.5055251", \
            "0.04526333, 0.06163176, 0.08450917, 0.1215997, 0.1861871, 0.2432114, 0.3013632, 0.4028225, 0.5055729", \
            "0.0498666, 0.06481551, 0.08652899, 0.1227643, 0.186801, 0.2435566, 0.3016042, 0.402909, 0.5055906", \
            "0.05881992, 0.07423582, 0.09459621, 0.1282168, 0.189704, 0.2454026, 0.3028449, 0.4035345, 0.5059283", \
            "0.06678935, 0.08327647, 0.1040496, 0.1366404, 0.1954284, 0.2494408, 0.3056008, 0.4050793, 0.50678", \
            "0.08065905, 0.09910903, 0.1211824, 0.1533268, 0.2089458, 0.260135, 0.31402, 0.4105649, 0.5104913");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : "negative_unate";
        timing_type : "three_state_enable";
        cell_rise ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.08138135, 0.1384055, 0.235935, 0.4033044, 0.690193, 0.9363706, 1.182511, 1.60362, 2.024529", \
            "0.09756711, 0.1546596, 0.2523586, 0.4200324, 0.7070191, 0.9526115, 1.19817, 1.618432, 2.038874", \
            "0.1268379, 0.1839697, 0.2817241, 0.4494924, 0.7366882, 0.9825046, 1.228258, 1.648989, 2.069555", \
            "0.1962264, 0.254273, 0.3521212, 0.5199722, 0.8072935, 1.053237, 1.299162, 1.720247, 2.14129", \
            "0.2744572, 0.3414956, 0.4402626, 0.6083635, 0.8958313, 1.141834, 1.387799, 1.80895, 2.230077", \
            "0.3449288, 0.42255, 0.5277702, 0.6963102, 0.9840181, 1.230107, 1.476125, 1.897338, 2.318506", \
            "0.4286767, 0.5198954, 0.6381269, 0.8097443, 1.097896, 1.34414, 1.59025, 2.011556, 2.432789", \
            "0.5063013, 0.6111579, 0.7421167, 0.9228225, 1.211579, 1.458029, 1.704257, 2.125682, 2.546989", \
            "0.6486952, 0.7803687, 0.9365036, 1.142455, 1.438361, 1.685394, 1.931946, 2.353689, 2.775187");
        }
        cell_fall ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.1188091, 0.1382903, 0.1633313, 0.199068, 0.2543607, 0.2998141, 0.3447644, 0.4203152, 0.4950191", \
            "0.129484, 0.1490056, 0.1740393, 0.2100447, 0.2653367, 0.3103791, 0.3546569, 0.4294043, 0.5041396", \
            "0.1569538, 0.1764908, 0.2015535, 0.2376296, 0.2930986, 0.3383127, 0.3826948, 0.4578774, 0.5326923", \
            "0.2328741, 0.2524577, 0.2775507, 0.3136731, 0.3692528, 0.4146096, 0.4591741, 0.5347381, 0.609971", \
            "0.3270705, 0.3483261, 0.374085, 0.410497, 0.4662341, 0.5116446, 0.5562039, 0.6316925, 0.7067678", \
            "0.4106336, 0.4347847, 0.4627976, 0.5005095, 0.5568891, 0.6024832, 0.6471413, 0.7226943, 0.7977872", \
            "0.509015, 0.5363799, 0.5673175, 0.6071921, 0.6650541, 0.7111647, 0.7560597, 0.8318368, 0.9070745", \
            "0.6005916, 0.6307076, 0.6643464, 0.7064624, 0.7659053, 0.8126201, 0.8578474, 0.9338966, 1.00922", \
            "0.7714874, 0.8061659, 0.8444614, 0.8909545, 0.9537894, 1.001836, 1.047759, 1.124365, 1.199977");
        }
        rise_transition ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.06920801, 0.1449065, 0.2758998, 0.4996909, 0.8816514, 1.208354, 1.534997, 2.094287, 2.653542", \
            "0.06923426, 0.1449241, 0.2759706, 0.4997204, 0.8816542, 1.208354, 1.534997, 2.094281, 2.653548", \
            "0.06933821, 0.1449511, 0.2759945, 0.4997327, 0.8816513, 1.208356, 1.534999, 2.094291, 2.653555", \
            "0.07444189, 0.1460696, 0.275957, 0.4997022, 0.88165, 1.208358, 1.535001, 2.094291, 2.653553", \
            "0.0900031, 0.1563657, 0.278539, 0.4996395, 0.8816481, 1.208358, 1.534996, 2.094286, 2.653558", \
            "0.1062505, 0.1733736, 0.2881024, 0.5010029, 0.8816322, 1.208359, 1.534999, 2.094289, 2.653556", \
            "0.1276801, 0.198609, 0.307351, 0.5098457, 0.8816993, 1.208356, 1.534998, 2.094293, 2.65356", \
            "0.1491948, 0.2235024, 0.3321816, 0.5245771, 0.8852813, 1.208358, 1.534996, 2.094296, 2.653544", \
            "0.1917726, 0.2727255, 0.3867402, 0.5665772, 0.9060452, 1.216022, 1.535831, 2.094285, 2.653564");
        }
        fall_transition ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.02969083, 0.04523068, 0.06970359, 0.110126, 0.1788402, 0.238083, 0.2978163, 0.4008327, 0.5044557", \
            "0.02969754, 0.04523305, 0.06969844, 0.1101147, 0.1788174, 0.2380984, 0.2978138, 0.4008112, 0.5044465", \
            "0.02971326, 0.04523278, 0.06969606, 0.1101148, 0.1788303, 0.2380951, 0.2978036, 0.4007917, 0.5044547", \
            "0.02985551, 0.04531748, 0.06974955, 0.110131, 0.1788399, 0.2381095, 0.2978224, 0.4008239, 0.5044494", \
            "0.0344029, 0.04831248, 0.07137362, 0.1108593, 0.1791599, 0.2383103, 0.2979297, 0.4009037, 0.5044524", \
            "0.0407111, 0.0543426, 0.07636165, 0.1140008, 0.1806645, 0.2392133, 0.2985554, 0.4012291, 0.5046441", \
            "0.04800459, 0.06158996, 0.08316559, 0.1194133, 0.18406, 0.2415484, 0.3001977, 0.4021463, 0.5051532", \
            "0.05452073, 0.06815728, 0.08963164, 0.1250756, 0.1879552, 0.2443896, 0.3022839, 0.4034916, 0.5060826", \
            "0.06584829, 0.07962869, 0.1013027, 0.1361025, 0.1963204, 0.2507297, 0.3072105, 0.4067388, 0.508245");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : "positive_unate";
        timing_type : "three_state_disable";
        cell_rise ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.05294273, 0.06391502, 0.08074928, 0.1083643, 0.1549654, 0.1946568, 0.2342654, 0.3020026, 0.3697095", \
            "0.06109055, 0.07202709, 0.08900793, 0.1167868, 0.163523, 0.2032862, 0.2429491, 0.3107465, 0.3784634", \
            "0.0712985, 0.08208004, 0.0989036, 0.1266654, 0.1734911, 0.2133134, 0.2530171, 0.3208603, 0.3886032", \
            "0.07592943, 0.08648653, 0.1032676, 0.1304415, 0.1766471, 0.2163601, 0.2560071, 0.3238069, 0.391535", \
            "0.06651586, 0.07606688, 0.09249323, 0.1196135, 0.1650697, 0.2042566, 0.2435848, 0.3110459, 0.3786532", \
            "0.04888002, 0.05819547, 0.07364648, 0.1006381, 0.145646, 0.184386, 0.2234137, 0.2905641, 0.3578943", \
            "0.01891519, 0.02835135, 0.04317107, 0.06925347, 0.1140499, 0.1522873, 0.190905, 0.2575907, 0.3246322", \
            "-0.01628056, -0.006614134, 0.008090341, 0.0331649, 0.07767986, 0.1155724, 0.1538031, 0.2200069, 0.2867303", \
            "-0.09661637, -0.08647441, -0.07146887, -0.04743085, -0.00433967, 0.03325788, 0.07089719, 0.1361695, 0.2022345");
        }
        cell_fall ("del_9x9_1") {
          index_1 ("0.005, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.03969614, 0.05839567, 0.08584437, 0.1295943, 0.2024475, 0.2641396, 0.3255144, 0.4302504, 0.5346692", \
            "0.02522606, 0.04276639, 0.07009171, 0.1141383, 0.1869298, 0.2485504, 0.3098899, 0.414588, 0.5190538", \
            "-0.004981375, 0.0150494, 0.04281764, 0.08628452, 0.1598905, 0.2216581, 0.2830575, 0.387782, 0.4922286", \
            "-0.08434635, -0.05912222, -0.02701007, 0.01914992, 0.09126344, 0.1536953, 0.2156567, 0.3208573, 0.4254922", \
            "-0.192474, -0.160264, -0.1210155, -0.06903127, 0.007026891, 0.06830183, 0.129286, 0.234703, 0.3397877", \
            "-0.3036848, -0.2657633, -0.2196313, -0.1605768, -0.07904088, -0.01578147, 0.04538971, 0.1494882, 0.254372", \
            "-0.4496736, -0.4060564, -0.3520226, -0.2839174, -0.1935685, -0.126587, -0.06347921, 0.04089917, 0.1448877", \
            "-0.5968296, -0.548973, -0.4881495, -0.4115774, -0.3120257, -0.2402123, -0.1741927, -0.06726297, 0.03632746", \
            "-0.8926472, -0.839153, -0.7675471, -0.6759785, -0.5587249, -0.4764492, -0.4028471, -0.2879398, -0.1802358");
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
