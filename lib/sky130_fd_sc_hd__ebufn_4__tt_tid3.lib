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
      capacitance : 0.002614344;
      rise_capacitance : 0.002614594;
      fall_capacitance : 0.002614094;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("TE_B") {
      direction : "input";
      capacitance : 0.006812417;
      rise_capacitance : 0.006727667;
      fall_capacitance : 0.006897167;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Z") {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      capacitance : 0.009121222;
      rise_capacitance : 0.008909333;
      fall_capacitance : 0.009333111;
      max_capacitance : 0.1615382;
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
          values ("0.1221615, 0.1863568, 0.2909811, 0.4637918, 0.7544378, 1.001853, 1.248629, 1.670882, 2.09296", \
            "0.1245922, 0.1888295, 0.293494, 0.466154, 0.7564983, 1.003679, 1.250503, 1.672565, 2.094736", \
            "0.1308243, 0.1949254, 0.299528, 0.4723403, 0.7627693, 1.009784, 1.256334, 1.678114, 2.099901", \
            "0.1465348, 0.2095439, 0.3134545, 0.4865123, 0.7777383, 1.025266, 1.272091, 1.693959, 2.115276", \
            "0.1732581, 0.2347512, 0.3374125, 0.5102799, 0.8023075, 1.050545, 1.297996, 1.720798, 2.142929", \
            "0.1856861, 0.2464566, 0.3485038, 0.5206167, 0.812569, 1.061024, 1.308722, 1.731898, 2.154372", \
            "0.1865173, 0.2468974, 0.3481988, 0.5201635, 0.8117552, 1.06021, 1.307986, 1.731333, 2.153985", \
            "0.1777733, 0.2380189, 0.3386306, 0.5099683, 0.801496, 1.049826, 1.297597, 1.721027, 2.143781", \
            "0.1618022, 0.2221667, 0.3222512, 0.4930429, 0.7843295, 1.032657, 1.280355, 1.703784, 2.126588", \
            "0.1158578, 0.1769766, 0.2762962, 0.4462001, 0.7367172, 0.9849297, 1.232759, 1.656082, 2.078883");
        }
        cell_fall ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.1716457, 0.1986887, 0.229586, 0.269478, 0.3264746, 0.3722898, 0.4169669, 0.4922737, 0.5672339", \
            "0.1748493, 0.2019789, 0.2329384, 0.2726315, 0.3294758, 0.3746381, 0.4192969, 0.4932622, 0.5697287", \
            "0.1842372, 0.2114086, 0.2424626, 0.2822711, 0.3392544, 0.3844643, 0.428453, 0.50261, 0.5765197", \
            "0.2115457, 0.2386476, 0.2697075, 0.3096087, 0.3668075, 0.4121971, 0.4564044, 0.5310603, 0.6052228", \
            "0.286603, 0.3136281, 0.3446811, 0.384655, 0.4420234, 0.4876043, 0.5320374, 0.6071244, 0.681836", \
            "0.3854102, 0.412352, 0.4434519, 0.4835352, 0.5410261, 0.5866997, 0.6312187, 0.7065273, 0.781474", \
            "0.4820134, 0.5098035, 0.5413551, 0.5817227, 0.6393669, 0.685072, 0.7296139, 0.8048839, 0.8797221", \
            "0.5967121, 0.6278672, 0.6622602, 0.7043021, 0.7625746, 0.8083945, 0.8529199, 0.9281164, 1.002919", \
            "0.7027558, 0.7367769, 0.7742791, 0.8192755, 0.8793558, 0.9255629, 0.9701936, 1.045396, 1.120169", \
            "0.8985326, 0.9372125, 0.9800045, 1.030566, 1.095059, 1.142813, 1.188149, 1.263717, 1.338452");
        }
        rise_transition ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.06914071, 0.1460085, 0.2767927, 0.4999695, 0.8816759, 1.208358, 1.535, 2.094291, 2.653569", \
            "0.06913962, 0.14601, 0.2767921, 0.4999734, 0.8816739, 1.208355, 1.534992, 2.094298, 2.653543", \
            "0.06913909, 0.1460096, 0.2767925, 0.4999671, 0.8816721, 1.208356, 1.534998, 2.094298, 2.653566", \
            "0.06914852, 0.1460037, 0.2767928, 0.4999732, 0.8816755, 1.208353, 1.535003, 2.094285, 2.653566", \
            "0.07050357, 0.1463494, 0.2767874, 0.4999748, 0.8816775, 1.208354, 1.53499, 2.094291, 2.653555", \
            "0.07257956, 0.147586, 0.2776132, 0.5002657, 0.8816782, 1.208357, 1.534991, 2.094301, 2.653567", \
            "0.07491863, 0.1485933, 0.2784378, 0.5008753, 0.8819878, 1.208355, 1.535007, 2.094304, 2.653548", \
            "0.07814525, 0.1501034, 0.2790425, 0.5016264, 0.8825463, 1.20886, 1.535236, 2.094292, 2.653571", \
            "0.08154954, 0.1518042, 0.2797588, 0.502116, 0.8830587, 1.209305, 1.535639, 2.094561, 2.653569", \
            "0.08876995, 0.1556537, 0.281401, 0.5029916, 0.8839904, 1.210139, 1.536347, 2.095195, 2.654144");
        }
        fall_transition ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.04472039, 0.06098018, 0.084028, 0.1213348, 0.1861362, 0.243186, 0.3013753, 0.4028607, 0.5056274", \
            "0.04471689, 0.06097233, 0.0840172, 0.1213365, 0.1861076, 0.2431842, 0.3014079, 0.4028631, 0.5056885", \
            "0.04471876, 0.06097404, 0.0840006, 0.1213157, 0.1861474, 0.2431691, 0.3014001, 0.4028153, 0.5056696", \
            "0.0447248, 0.06099205, 0.08403272, 0.1213382, 0.1861363, 0.2431583, 0.3014731, 0.402878, 0.5056704", \
            "0.04479029, 0.0611265, 0.08415392, 0.1214009, 0.1861444, 0.2432193, 0.3014716, 0.402823, 0.5056862", \
            "0.04527261, 0.06165375, 0.08454207, 0.1216541, 0.1862749, 0.2432671, 0.3014653, 0.4029601, 0.5056841", \
            "0.04987734, 0.06482163, 0.08655981, 0.122853, 0.1869471, 0.2437415, 0.301786, 0.4030037, 0.5056687", \
            "0.05883429, 0.07425995, 0.09463493, 0.1282625, 0.189813, 0.2455517, 0.3029596, 0.4037345, 0.5060918", \
            "0.0667933, 0.08328444, 0.1040775, 0.1366904, 0.1955664, 0.2495259, 0.3057804, 0.4052725, 0.5070188", \
            "0.08066996, 0.09912537, 0.1212038, 0.1533797, 0.2090306, 0.2602198, 0.3141997, 0.4108673, 0.5106137");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : "negative_unate";
        timing_type : "three_state_enable";
        cell_rise ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.08659852, 0.1433856, 0.2408624, 0.4085179, 0.6955008, 0.9413681, 1.187226, 1.608216, 2.029349", \
            "0.09108806, 0.1479551, 0.2455241, 0.412931, 0.6995092, 0.9447876, 1.190275, 1.611356, 2.032442", \
            "0.1026378, 0.1595903, 0.2572886, 0.4248991, 0.7117133, 0.9571343, 1.202472, 1.622709, 2.043086", \
            "0.1323608, 0.1893839, 0.2871638, 0.4549342, 0.7420943, 0.9878461, 1.233544, 1.654132, 2.074494", \
            "0.2038368, 0.2613166, 0.3591614, 0.5270152, 0.8143539, 1.06031, 1.306236, 1.727296, 2.148247", \
            "0.2848352, 0.3495184, 0.4479578, 0.6160122, 0.9034649, 1.14947, 1.395439, 1.81658, 2.237682", \
            "0.357496, 0.4320123, 0.5357532, 0.7041974, 0.9918682, 1.237949, 1.483963, 1.905158, 2.326297", \
            "0.4439249, 0.530918, 0.6469025, 0.8177906, 1.105878, 1.352108, 1.598207, 2.019489, 2.440693", \
            "0.5241336, 0.6236407, 0.7517734, 0.9309635, 1.219627, 1.466056, 1.712266, 2.133666, 2.554941", \
            "0.6713516, 0.7956677, 0.9477819, 1.151439, 1.446483, 1.693475, 1.940004, 2.361714, 2.783176");
        }
        cell_fall ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.121489, 0.1408635, 0.1658874, 0.2021252, 0.257285, 0.3026608, 0.3472198, 0.4228087, 0.4980321", \
            "0.1236044, 0.1429756, 0.1679696, 0.2039919, 0.25933, 0.3040346, 0.3480985, 0.4236617, 0.4989209", \
            "0.1322136, 0.1516136, 0.1766514, 0.2126815, 0.267896, 0.312759, 0.3568093, 0.4314689, 0.5063856", \
            "0.159744, 0.1791614, 0.2042445, 0.240386, 0.2958429, 0.340983, 0.3852827, 0.4603304, 0.5350592", \
            "0.2357702, 0.2552217, 0.28034, 0.3165477, 0.3721764, 0.4175291, 0.4620901, 0.5376781, 0.6129479", \
            "0.3306233, 0.3515138, 0.377195, 0.4136556, 0.4694131, 0.5147881, 0.5593215, 0.634749, 0.7097349", \
            "0.4150352, 0.4387111, 0.4665073, 0.5041727, 0.5605069, 0.6060441, 0.6506446, 0.7261481, 0.8010827", \
            "0.514389, 0.5411765, 0.5717877, 0.6115369, 0.6692943, 0.7153306, 0.7601764, 0.8359081, 0.9111147", \
            "0.6068198, 0.6362822, 0.6695283, 0.7114347, 0.7706948, 0.8173024, 0.862471, 0.9384592, 1.013801", \
            "0.7791692, 0.813075, 0.8508857, 0.897044, 0.9595417, 1.00741, 1.053229, 1.129757, 1.205361");
        }
        rise_transition ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.06902439, 0.1446197, 0.2759009, 0.4996914, 0.8816397, 1.208354, 1.535002, 2.094294, 2.653564", \
            "0.06902347, 0.1446475, 0.2759369, 0.4997035, 0.8816421, 1.208357, 1.534991, 2.094294, 2.653543", \
            "0.0690122, 0.144691, 0.2759741, 0.4997216, 0.8816486, 1.208357, 1.534995, 2.09429, 2.65356", \
            "0.06902117, 0.1447355, 0.276008, 0.4997309, 0.8816542, 1.208351, 1.534999, 2.094298, 2.653568", \
            "0.07231972, 0.1452707, 0.2759695, 0.4997138, 0.8816514, 1.208353, 1.535003, 2.094295, 2.653569", \
            "0.08555318, 0.1535758, 0.2776557, 0.4996516, 0.8816466, 1.208347, 1.535001, 2.094299, 2.653556", \
            "0.09974791, 0.1686522, 0.2859463, 0.5004983, 0.8816352, 1.208349, 1.53499, 2.094292, 2.653576", \
            "0.1185321, 0.1920537, 0.3035324, 0.5082996, 0.8816531, 1.208346, 1.534997, 2.094296, 2.653565", \
            "0.1374989, 0.2151732, 0.3266878, 0.5220212, 0.8845896, 1.208354, 1.535, 2.094306, 2.653574", \
            "0.1752119, 0.2610779, 0.3787997, 0.5620078, 0.904092, 1.215121, 1.535601, 2.094312, 2.653581");
        }
        fall_transition ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.02902753, 0.04489461, 0.06959162, 0.1101402, 0.1789172, 0.2381809, 0.2979224, 0.4008542, 0.5045582", \
            "0.02903277, 0.04490197, 0.069593, 0.1101393, 0.1789269, 0.2381977, 0.2979047, 0.4009519, 0.5045271", \
            "0.02902914, 0.04489087, 0.06958923, 0.110128, 0.1789136, 0.2381947, 0.2978743, 0.4009497, 0.504463", \
            "0.02903733, 0.04489336, 0.06958466, 0.1101336, 0.1789205, 0.2381915, 0.2979127, 0.4009427, 0.5045173", \
            "0.02913868, 0.04496624, 0.06964701, 0.1101801, 0.1789277, 0.2382192, 0.2979316, 0.4009523, 0.5044539", \
            "0.03309634, 0.04754026, 0.0710049, 0.110795, 0.179212, 0.2383736, 0.2979986, 0.4009326, 0.5045559", \
            "0.03905892, 0.05325355, 0.07563617, 0.1136388, 0.180549, 0.2392025, 0.2985914, 0.4012968, 0.5046879", \
            "0.04598195, 0.06017472, 0.08214076, 0.1188175, 0.1838226, 0.241468, 0.3001949, 0.4021718, 0.5052656", \
            "0.05217271, 0.06648513, 0.08837916, 0.1242069, 0.1875284, 0.2441748, 0.30223, 0.4035077, 0.5061479", \
            "0.0629759, 0.07752799, 0.09967731, 0.1348576, 0.1956055, 0.2502672, 0.3070052, 0.4067349, 0.5082972");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : "positive_unate";
        timing_type : "three_state_disable";
        cell_rise ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.05294057, 0.06391317, 0.08074756, 0.1083627, 0.1549638, 0.1946552, 0.2342638, 0.302001, 0.3697079", \
            "0.05527237, 0.06629965, 0.08320631, 0.1108723, 0.1575199, 0.1972365, 0.2368566, 0.3045772, 0.3722084", \
            "0.06108842, 0.07202523, 0.0890062, 0.1167851, 0.1635214, 0.2032846, 0.2429475, 0.3107448, 0.3784618", \
            "0.07129645, 0.0820782, 0.09890187, 0.1266637, 0.1734894, 0.2133117, 0.2530155, 0.3208587, 0.3886016", \
            "0.07592749, 0.08648468, 0.1032659, 0.1304399, 0.1766455, 0.2163584, 0.2560055, 0.3238053, 0.3915334", \
            "0.06651409, 0.07606517, 0.09249152, 0.1196119, 0.1650681, 0.204255, 0.2435832, 0.3110443, 0.3786515", \
            "0.04887823, 0.05819386, 0.07364482, 0.1006364, 0.1456443, 0.1843844, 0.2234122, 0.2905625, 0.3578927", \
            "0.01891335, 0.02834975, 0.04316951, 0.06925184, 0.1140483, 0.1522858, 0.1909034, 0.2575891, 0.3246306", \
            "-0.01628246, -0.006615763, 0.008088834, 0.03316332, 0.07767827, 0.1155708, 0.1538015, 0.2200053, 0.2867287", \
            "-0.09661836, -0.0864761, -0.07147037, -0.04743234, -0.004341247, 0.03325635, 0.07089565, 0.1361679, 0.202233");
        }
        cell_fall ("del_10x9_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.4019081, 0.5797459, 0.8098095, 1.039873, 1.5");
          index_2 ("0.01123203, 0.0192335, 0.03293505, 0.05639731, 0.09657362, 0.1309722, 0.1653707, 0.2242741, 0.2831774");
          values ("0.03970049, 0.05839925, 0.08584757, 0.1295974, 0.2024505, 0.2641426, 0.3255174, 0.4302535, 0.5346722", \
            "0.03568176, 0.05383701, 0.08139368, 0.125139, 0.1979263, 0.2595811, 0.3209654, 0.4257523, 0.5302901", \
            "0.02523042, 0.04276971, 0.07009497, 0.1141414, 0.1869328, 0.2485534, 0.3098929, 0.414591, 0.5190568", \
            "-0.004976455, 0.01505311, 0.0428208, 0.08628766, 0.1598935, 0.2216612, 0.2830606, 0.387785, 0.4922316", \
            "-0.0843399, -0.05911774, -0.02700653, 0.01915304, 0.09126645, 0.1536984, 0.2156597, 0.3208603, 0.4254952", \
            "-0.1924658, -0.1602584, -0.1210113, -0.06902789, 0.007029922, 0.0683048, 0.129289, 0.234706, 0.3397907", \
            "-0.3036753, -0.2657566, -0.2196265, -0.1605731, -0.07903772, -0.01577841, 0.0453927, 0.1494912, 0.254375", \
            "-0.4496629, -0.4060486, -0.352017, -0.2839132, -0.1935651, -0.1265838, -0.06347615, 0.04090213, 0.1448907", \
            "-0.5968181, -0.5489642, -0.4881431, -0.4115726, -0.312022, -0.2402089, -0.1741895, -0.06725995, 0.03633042", \
            "-0.8926349, -0.839143, -0.7675394, -0.6759728, -0.5587206, -0.4764454, -0.4028436, -0.2879366, -0.1802327");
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
