/* Written by unceff from its own ngspice runs at ss_n40C_1v28, with the operating values of the kit's Liberty header. */
library (unceff_ss_n40C_1v28) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.28;
  nom_temperature : -40;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 5;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  operating_conditions (ss_n40C_1v28) {
    process : 1;
    voltage : 1.28;
    temperature : -40;
  }
  default_operating_conditions : ss_n40C_1v28;
  voltage_map (VPWR, 1.28);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.28);
  voltage_map (VNB, 0);
  lu_table_template (del_1_13_11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
    index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
  }
  lu_table_template (receiver_13) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
  }
  lu_table_template (driver_waveform_7_31) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.01, 0.02817269114, 0.0793700526, 0.2236067977, 0.6299605249, 1.77476833, 5");
    index_2 ("0, 0.005, 0.01, 0.02, 0.03, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.925, 0.95, 0.97, 0.98, 0.99, 0.995, 1");
  }
  normalized_driver_waveform (driver_waveform_7_31) {
    driver_waveform_name : "unceff_inv_1_edge";
    index_1 ("0.01, 0.02817269114, 0.0793700526, 0.2236067977, 0.6299605249, 1.77476833, 5");
    index_2 ("0, 0.005, 0.01, 0.02, 0.03, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.925, 0.95, 0.97, 0.98, 0.99, 0.995, 1");
    values ("0, 0.0001107086, 0.0002214172, 0.0004159509, 0.0005855015, 0.0008782163, 0.0012404014, 0.0016046848, 0.0023397426, 0.0030838061, 0.0038373375, 0.0046008565, 0.0053749615, 0.0061603558, 0.00695789269, 0.0077686437, 0.00859401802, 0.0094359847, 0.0102975291, 0.0111837246, 0.0121046163, 0.0130838061, 0.0141821005, 0.0155494259, 0.0164438433, 0.0176393758, 0.0190780717, 0.0201874887, 0.0220463397, 0.0238792807, 0.0257122207", \
            "0, 0.0003118959194, 0.0006237918388, 0.001171845623, 0.001649515292, 0.002474171657, 0.003494544553, 0.004520828925, 0.006591684561, 0.008687911679, 0.01081081242, 0.01296185091, 0.01514271302, 0.01735538013, 0.01960225617, 0.02188635995, 0.02421166153, 0.02658370825, 0.02901091068, 0.03150756189, 0.03410196164, 0.03686060282, 0.03995479371, 0.04380691733, 0.04632673184, 0.04969486863, 0.05374806215, 0.0568735884, 0.06211047191, 0.06727435998, 0.07243824523", \
            "0, 0.0008786947405, 0.001757389481, 0.003301404481, 0.004647128485, 0.006970407392, 0.009845072436, 0.0127363917, 0.01857054932, 0.02447618524, 0.03045696792, 0.03651702224, 0.0426610977, 0.04889477639, 0.05522483088, 0.06165976591, 0.06821076623, 0.0748934602, 0.08173154263, 0.08876528097, 0.09607440324, 0.1038462378, 0.1125634063, 0.1234158752, 0.1305148708, 0.1400038185, 0.1514227554, 0.160228204, 0.1749819142, 0.1895299765, 0.2040780309", \
            "0, 0.002475519553, 0.004951039106, 0.009300944877, 0.01309221155, 0.01963751346, 0.0277362185, 0.03588184295, 0.05231823503, 0.06895600069, 0.08580547503, 0.1028782789, 0.1201877929, 0.1377497433, 0.1555832103, 0.1737121541, 0.1921680849, 0.2109950322, 0.2302597507, 0.2500756845, 0.2706674489, 0.2925627984, 0.3171214078, 0.3476957332, 0.3676955143, 0.3944284337, 0.426598652, 0.4514059703, 0.4929711422, 0.533956949, 0.5749427334", \
            "0, 0.006974204777, 0.01394840955, 0.02620326473, 0.03688428323, 0.05532416014, 0.07814039171, 0.1010888079, 0.1473945477, 0.194267611, 0.2417371146, 0.2898357976, 0.3386013568, 0.3880780974, 0.4383197732, 0.4893938863, 0.5413892103, 0.5944297875, 0.6487036837, 0.704530502, 0.7625430439, 0.8242281359, 0.8934163476, 0.9795524503, 1.035897216, 1.111211044, 1.201843206, 1.271732098, 1.388832373, 1.504300421, 1.619768405", \
            "0, 0.01964821171, 0.03929642343, 0.07382164841, 0.1039129519, 0.1558630476, 0.2201425121, 0.2847943762, 0.4152501067, 0.5473041402, 0.6810385066, 0.8165454407, 0.9539311445, 1.093320437, 1.234864759, 1.37875428, 1.525239101, 1.674668681, 1.827572852, 1.984852023, 2.148288965, 2.32207247, 2.516994282, 2.759662864, 2.918401231, 3.130580553, 3.385915745, 3.58281156, 3.912714549, 4.238019113, 4.563323499", \
            "0, 0.0553543, 0.1107086, 0.20797545, 0.29275075, 0.43910815, 0.6202007, 0.8023424, 1.1698713, 1.54190305, 1.91866875, 2.30042825, 2.68748075, 3.0801779, 3.478946345, 3.88432185, 4.29700901, 4.71799235, 5.14876455, 5.5918623, 6.05230815, 6.54190305, 7.09105025, 7.77471295, 8.22192165, 8.8196879, 9.53903585, 10.09374435, 11.02316985, 11.93964035, 12.85611035");
  }
  cell (sky130_fd_sc_hd__inv_1) {
    area : 3.7536;
    driver_waveform_rise : "unceff_inv_1_edge";
    driver_waveform_fall : "unceff_inv_1_edge";
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001766386382;
      rise_capacitance : 0.001830494942;
      fall_capacitance : 0.001702277822;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_13) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          values ("0.001738363126, 0.001724896711, 0.001720232867, 0.001719314606, 0.001719005907, 0.001718740094, 0.00171878526, 0.001718878918, 0.001718955065, 0.001719068672, 0.001719236478, 0.001719449808, 0.001719988873");
        }
        receiver_capacitance1_fall (receiver_13) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          values ("0.001746219121, 0.001744994906, 0.001747996328, 0.001750722331, 0.00175213494, 0.001753836107, 0.001754632191, 0.001755376083, 0.001756013924, 0.001756861697, 0.001757648803, 0.00175815719, 0.001758847884");
        }
        receiver_capacitance2_rise (receiver_13) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          values ("0.001682522449, 0.001706452988, 0.001771057182, 0.001858620265, 0.001941983977, 0.00215556802, 0.002354596064, 0.002479743818, 0.00248563309, 0.002484119041, 0.002482256039, 0.002480902861, 0.00247887834");
        }
        receiver_capacitance2_fall (receiver_13) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          values ("0.001645600432, 0.001647356293, 0.001648362635, 0.001650204242, 0.001652420705, 0.001660070333, 0.001668221167, 0.001679833952, 0.001691526529, 0.001714563583, 0.001746525899, 0.001777762398, 0.001837966789");
        }
      }
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.07347213844;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.1453026186, 0.1784216649, 0.2528873393, 0.3374324945, 0.4215940434, 0.6143943398, 0.8069107494, 1.2488208, 1.690570124, 2.705168259, 3.719687455", \
                  "0.1586919411, 0.1921925111, 0.2674702908, 0.3526468377, 0.4372231984, 0.6305700234, 0.823380047, 1.265618734, 1.707529235, 2.722300622, 3.736899289", \
                  "0.2036338925, 0.2369111083, 0.3122205702, 0.3977972264, 0.4828051501, 0.6769399046, 0.8702792343, 1.31321504, 1.755488011, 2.770656488, 3.785434301", \
                  "0.2711277701, 0.3040666608, 0.3788605709, 0.4642135047, 0.5491987189, 0.7435606967, 0.9371988394, 1.380685019, 1.823316402, 2.838932728, 3.85394221", \
                  "0.3370801947, 0.3718647714, 0.4469707682, 0.5320413139, 0.616864613, 0.8111116723, 1.004798655, 1.448526439, 1.891383546, 2.907338632, 3.922536007", \
                  "0.5126793821, 0.5524633725, 0.6359354918, 0.7252379625, 0.8102657585, 1.003906129, 1.197334039, 1.641012438, 2.084064711, 3.100525421, 4.116095935", \
                  "0.6776705156, 0.7231339696, 0.8152133346, 0.9111497706, 1.001691558, 1.198412963, 1.391473188, 1.834757983, 2.277701738, 3.294254421, 4.31000665", \
                  "0.8983222685, 0.9513415995, 1.056677882, 1.16227266, 1.260125262, 1.469186511, 1.666272863, 2.108862772, 2.551491083, 3.567828566, 4.583622062", \
                  "1.109427956, 1.170225217, 1.288090283, 1.404147653, 1.509155765, 1.73019934, 1.936518954, 2.383828235, 2.826047722, 3.841988291, 4.857674126", \
                  "1.513439024, 1.587680894, 1.730152631, 1.866339269, 1.987467312, 2.232752059, 2.456202779, 2.930499329, 3.376653697, 4.391519437, 5.40675383", \
                  "2.054278673, 2.147458182, 2.320923209, 2.484834352, 2.626149116, 2.908865517, 3.156563483, 3.66863437, 4.142398876, 5.167463402, 6.181775551", \
                  "2.573529456, 2.683923222, 2.888126695, 3.076372922, 3.239050403, 3.555557198, 3.830003677, 4.380321716, 4.879937043, 5.944202945, 6.958120515", \
                  "3.562462871, 3.710470626, 3.972400088, 4.209383486, 4.40829073, 4.792415699, 5.114818071, 5.74767916, 6.299642433, 7.443765693, 8.508144573");
        }
        rise_transition (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.1315193572, 0.1747742612, 0.2741582847, 0.3883099829, 0.5024623592, 0.7646891989, 1.026916158, 1.629294762, 2.231673193, 3.615436288, 4.999199714", \
                  "0.1315288159, 0.1747741705, 0.2741581436, 0.3883101396, 0.5024622558, 0.7646889521, 1.026915947, 1.629294877, 2.231673371, 3.615435897, 4.999199195", \
                  "0.1315730614, 0.1747742495, 0.2741583221, 0.3883100497, 0.5024623289, 0.764689053, 1.026916089, 1.629294718, 2.231673297, 3.615436378, 4.999199461", \
                  "0.1358911497, 0.1773401806, 0.2746395606, 0.3883102188, 0.5024622778, 0.7646891696, 1.026916111, 1.629294334, 2.231673035, 3.615436206, 4.999199516", \
                  "0.1444520592, 0.1841897615, 0.2786586416, 0.3899409803, 0.5026800368, 0.7646892455, 1.026916148, 1.629294665, 2.231673287, 3.615436181, 4.999198618", \
                  "0.1728184874, 0.2128791471, 0.3027201438, 0.4072663218, 0.5150783051, 0.76900414, 1.027503196, 1.629294431, 2.231673314, 3.615435789, 4.999198958", \
                  "0.201611249, 0.242650772, 0.334094254, 0.436335167, 0.53882397, 0.784186537, 1.036788891, 1.629745719, 2.231673646, 3.615436901, 4.999198771", \
                  "0.241055105, 0.28464026, 0.378243881, 0.481752416, 0.584012636, 0.817830992, 1.061774241, 1.64129471, 2.233692856, 3.615437048, 4.999199659", \
                  "0.27864134, 0.325411329, 0.422464096, 0.527309947, 0.629710945, 0.862221655, 1.096871276, 1.662457425, 2.245938212, 3.61543576, 4.999198459", \
                  "0.351620114, 0.402506353, 0.508365489, 0.617637308, 0.7223042, 0.95643584, 1.188842316, 1.726411196, 2.290747367, 3.63074261, 4.999580603", \
                  "0.452028928, 0.508217819, 0.622014893, 0.740962912, 0.85011607, 1.089492129, 1.321835953, 1.852378213, 2.387885342, 3.686073121, 5.02765971", \
                  "0.550760269, 0.611798607, 0.733642966, 0.857081152, 0.974160263, 1.220354946, 1.456587294, 1.988618663, 2.515255902, 3.769497514, 5.082631386", \
                  "0.741634689, 0.812770772, 0.949555196, 1.085026822, 1.208523435, 1.474477401, 1.719421591, 2.259692039, 2.788419041, 3.998414416, 5.25318665");
        }
        cell_fall (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.02629027111, 0.03065791201, 0.04057994358, 0.05192340678, 0.06324688946, 0.08923108709, 0.1152008086, 0.174839996, 0.2344717558, 0.3714465945, 0.5084189693", \
                  "0.03874424479, 0.04332967187, 0.05340064075, 0.06474615891, 0.07607082384, 0.1020565033, 0.1280270548, 0.1876673239, 0.2472989467, 0.3842729299, 0.5212427695", \
                  "0.06889721697, 0.07486601527, 0.08702877847, 0.09969209187, 0.1117285271, 0.1383259214, 0.1642788694, 0.2238778599, 0.2834910307, 0.420446306, 0.5574081149", \
                  "0.1045796793, 0.1126430814, 0.1281944032, 0.1435469893, 0.157490473, 0.1868489515, 0.214397994, 0.2750680637, 0.3346055252, 0.4714820831, 0.6084095451", \
                  "0.1363243012, 0.1462180546, 0.1651172789, 0.1831694221, 0.1991603587, 0.2318657993, 0.2615764306, 0.3250222766, 0.3858052934, 0.5226142032, 0.6594798325", \
                  "0.2148844433, 0.2295851863, 0.2568098549, 0.2819262122, 0.3036001229, 0.34585718, 0.382328367, 0.4559752034, 0.5226187047, 0.6658906555, 0.8037302075", \
                  "0.284456154, 0.3035685081, 0.3383176438, 0.3699558278, 0.3966927021, 0.4479595439, 0.4912732986, 0.5756109476, 0.6495502756, 0.8024417046, 0.9455868966", \
                  "0.3737202285, 0.3985297605, 0.4432300095, 0.4832599735, 0.5166226485, 0.5796688335, 0.6318073525, 0.7313144415, 0.8156415445, 0.9843697235, 1.136515985", \
                  "0.455976477, 0.486321714, 0.540322387, 0.588339957, 0.62801338, 0.702014874, 0.762574263, 0.876372712, 0.971069715, 1.155853387, 1.318635324", \
                  "0.606595065, 0.64734396, 0.719298924, 0.782084065, 0.833546148, 0.928238579, 1.004345658, 1.144534475, 1.259209358, 1.475980412, 1.66043798", \
                  "0.79753535, 0.852455834, 0.948090821, 1.030853753, 1.097782175, 1.219394478, 1.316124126, 1.490886694, 1.631072247, 1.89101416, 2.105727062", \
                  "0.971377478, 1.040077888, 1.158711611, 1.260272331, 1.342084433, 1.489179535, 1.605088239, 1.812388895, 1.976675662, 2.276047848, 2.521257859", \
                  "1.284565538, 1.379616083, 1.542798903, 1.680738445, 1.790485214, 1.986461912, 2.138485696, 2.40685411, 2.615954374, 2.990631743, 3.289006015");
        }
        fall_transition (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.01720101221, 0.02280599537, 0.03572972306, 0.05057773152, 0.06542736992, 0.09954144616, 0.133656338, 0.2120251187, 0.2903942559, 0.4704217011, 0.6504492332", \
                  "0.01849582562, 0.023784208, 0.03624495062, 0.05080671131, 0.06550747042, 0.09954163791, 0.1336564245, 0.2120252286, 0.2903943452, 0.4704217701, 0.6504491936", \
                  "0.0250917258, 0.0305447338, 0.042580275, 0.0562356475, 0.069882649, 0.1019952393, 0.1350220636, 0.2122752999, 0.2903945567, 0.4704218578, 0.6504494512", \
                  "0.0346366482, 0.0407704117, 0.0536412805, 0.067421223, 0.0807956106, 0.1115799502, 0.1426090158, 0.2164122978, 0.2925492757, 0.4705939969, 0.6504497353", \
                  "0.0436336789, 0.0505964829, 0.0645429403, 0.0790038835, 0.0927554048, 0.1231816144, 0.1536388971, 0.224651193, 0.2981876218, 0.4729554705, 0.6509923879", \
                  "0.0675066277, 0.0763189577, 0.0933301594, 0.1102079121, 0.12544411, 0.1576914386, 0.18838181, 0.2570870533, 0.3267213938, 0.4908439362, 0.661929922", \
                  "0.0902260654, 0.1004965102, 0.1202444143, 0.1391781698, 0.1562438531, 0.19105161, 0.2230451366, 0.2928833832, 0.3610246277, 0.520641373, 0.684161319", \
                  "0.120977103, 0.13337674, 0.156227892, 0.177992957, 0.196953914, 0.235699953, 0.270079858, 0.342785626, 0.412065839, 0.568410792, 0.727826067", \
                  "0.151054586, 0.165105161, 0.191081298, 0.21505137, 0.236088806, 0.277868598, 0.315147839, 0.391337211, 0.462297718, 0.619403564, 0.775782941", \
                  "0.209891912, 0.22713537, 0.25802769, 0.286486594, 0.310622134, 0.358490537, 0.399840911, 0.484291752, 0.5598322, 0.721526221, 0.878148957", \
                  "0.290584498, 0.311966525, 0.349359699, 0.382624032, 0.411079045, 0.465866821, 0.513120239, 0.606639458, 0.690185053, 0.86156196, 1.022134241", \
                  "0.370024201, 0.394853005, 0.438288566, 0.476185139, 0.507864709, 0.569316396, 0.621076885, 0.723568956, 0.813006327, 0.995850961, 1.162749533", \
                  "0.525529555, 0.557555353, 0.611204529, 0.657784422, 0.695998975, 0.767692264, 0.828421814, 0.945560724, 1.04714044, 1.250308485, 1.431772559");
        }
        receiver_capacitance1_rise (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.001666984761, 0.00169340154, 0.001719872738, 0.001732100078, 0.001738363126, 0.001745325205, 0.001748583928, 0.001752084012, 0.001753686211, 0.001755231278, 0.001755815367", \
                  "0.001661859514, 0.001685368379, 0.001708771209, 0.001719468631, 0.001724896711, 0.001730828986, 0.001733542719, 0.00173632409, 0.001737528769, 0.00173878789, 0.001739427331", \
                  "0.001664300791, 0.00168464318, 0.001705493785, 0.001715369387, 0.001720232867, 0.001725732391, 0.001728259971, 0.001730820243, 0.001731917164, 0.001732982255, 0.001733439183", \
                  "0.001668275553, 0.001686162714, 0.001705216616, 0.001714508278, 0.001719314606, 0.00172448678, 0.00172692587, 0.001729411534, 0.00173047861, 0.001731506694, 0.001731939961", \
                  "0.001670843688, 0.001687426901, 0.001705370012, 0.001714346964, 0.001719005907, 0.0017240773, 0.001726478058, 0.001728918697, 0.001729969421, 0.001730993038, 0.00173142006", \
                  "0.001674416552, 0.001689521567, 0.001706024627, 0.001714327092, 0.001718740094, 0.001723726801, 0.001726063847, 0.001728457869, 0.001729480035, 0.00173048109, 0.001730888446", \
                  "0.001676045759, 0.001690529344, 0.001706453425, 0.001714494617, 0.00171878526, 0.001723652668, 0.00172594323, 0.001728301339, 0.001729312183, 0.001730302982, 0.001730704471", \
                  "0.001677559522, 0.001691382353, 0.001706811876, 0.001714677067, 0.001718878918, 0.001723651104, 0.001725894954, 0.001728213942, 0.001729210804, 0.001730184029, 0.001730584349", \
                  "0.00167884777, 0.001692069659, 0.001707059566, 0.001714800371, 0.001718955065, 0.001723670149, 0.001725889628, 0.001728175701, 0.001729163076, 0.001730125501, 0.001730522226", \
                  "0.001681220549, 0.00169339835, 0.001707519099, 0.001715000234, 0.001719068672, 0.001723716288, 0.001725903878, 0.001728155082, 0.001729125299, 0.001730075684, 0.001730466541", \
                  "0.001684261184, 0.001695260499, 0.001708253428, 0.001715316549, 0.001719236478, 0.001723785402, 0.001725942037, 0.001728165818, 0.001729122199, 0.001730049312, 0.001730438754", \
                  "0.001686964653, 0.001697033173, 0.001709060198, 0.001715705282, 0.001719449808, 0.001723866097, 0.001725987501, 0.001728186907, 0.001729133064, 0.001730052339, 0.001730430716", \
                  "0.001691608339, 0.001700235894, 0.001710699461, 0.001716600937, 0.001719988873, 0.001724084236, 0.001726105221, 0.001728239972, 0.001729168127, 0.001730067787, 0.001730436146");
        }
        receiver_capacitance1_fall (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.001675802495, 0.001696554611, 0.001723231295, 0.001738080853, 0.001746219121, 0.001755478806, 0.001759759039, 0.001764148339, 0.001766043444, 0.00176790232, 0.001768680366", \
                  "0.001697881118, 0.001710086886, 0.00172776437, 0.001738556175, 0.001744994906, 0.001752809022, 0.001756734818, 0.001760715926, 0.001762455112, 0.001764184855, 0.001764928208", \
                  "0.001717164375, 0.001725542003, 0.001737039584, 0.001743826635, 0.001747996328, 0.001753378865, 0.001756240299, 0.00175954595, 0.001761292931, 0.001763004166, 0.00176371007", \
                  "0.001724438759, 0.001731885186, 0.001741890537, 0.001747500028, 0.001750722331, 0.001754769003, 0.001756950645, 0.001759576717, 0.001760923456, 0.00176253875, 0.001763183979", \
                  "0.001727995937, 0.001734826935, 0.001744021431, 0.001749201187, 0.00175213494, 0.001755680964, 0.001757556035, 0.001759792346, 0.001760917589, 0.001762309899, 0.001762993006", \
                  "0.001733642165, 0.001739297289, 0.001746856286, 0.001751262613, 0.001753836107, 0.001756963578, 0.001758537232, 0.001760292337, 0.001761173002, 0.001762229295, 0.001762788349", \
                  "0.001736957618, 0.00174187268, 0.001748440204, 0.001752337069, 0.001754632191, 0.001757515544, 0.001758981054, 0.001760614061, 0.001761370869, 0.001762281543, 0.001762750686", \
                  "0.001739992342, 0.0017442595, 0.001749944891, 0.001753337629, 0.001755376083, 0.001757959696, 0.00175930355, 0.001760853108, 0.001761576246, 0.001762365311, 0.001762770401", \
                  "0.001742103431, 0.001745915126, 0.001751008579, 0.001754118255, 0.001756013924, 0.001758271195, 0.00175952317, 0.001760974709, 0.00176168425, 0.001762440494, 0.001762799433", \
                  "0.001744963925, 0.001748173053, 0.001752475546, 0.001755244773, 0.001756861697, 0.001758732376, 0.001759844824, 0.001761166362, 0.001761815862, 0.001762537711, 0.001762864396", \
                  "0.001747493651, 0.001750252653, 0.00175380224, 0.001756235381, 0.001757648803, 0.001759270778, 0.001760292757, 0.001761334259, 0.001761926112, 0.001762587952, 0.001762916852", \
                  "0.001749192524, 0.001751650085, 0.001754797059, 0.001756936947, 0.00175815719, 0.001759684264, 0.001760578682, 0.00176146721, 0.001762015001, 0.001762639496, 0.001762947044", \
                  "0.00175145214, 0.001753523015, 0.001756085205, 0.001757827781, 0.001758847884, 0.001760192525, 0.001760976748, 0.001761729928, 0.001762235251, 0.00176270266, 0.001762979024");
        }
        receiver_capacitance2_rise (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.001713028764, 0.00169717421, 0.001687095145, 0.001683683366, 0.001682522449, 0.001681570345, 0.001681470967, 0.001681812168, 0.001682340794, 0.001683400515, 0.001684178631", \
                  "0.001800060003, 0.001764624713, 0.001730499136, 0.001714532056, 0.001706452988, 0.001697415745, 0.001693180174, 0.001689004393, 0.001687299754, 0.001685864623, 0.001685444587", \
                  "0.002030269168, 0.001942902356, 0.001847017138, 0.0017977607, 0.001771057182, 0.001740232158, 0.001725325531, 0.001709320363, 0.001702034854, 0.001694697638, 0.001691512323", \
                  "0.002309462385, 0.002166982582, 0.001999685279, 0.001909067004, 0.001858620265, 0.001798911677, 0.001769315901, 0.001737434973, 0.001722653794, 0.001707404138, 0.001700624493", \
                  "0.002522535176, 0.00236532566, 0.002138917104, 0.002013583277, 0.001941983977, 0.001855745349, 0.001812422846, 0.001765026674, 0.001743002424, 0.001720091327, 0.001709818346", \
                  "0.002551585537, 0.002531823773, 0.002465786848, 0.00227545276, 0.00215556802, 0.002006301369, 0.001928400897, 0.001840792538, 0.001799148429, 0.001755424551, 0.001735530901", \
                  "0.002543775236, 0.002526964623, 0.002505861738, 0.002469520723, 0.002354596064, 0.002143424955, 0.002036656064, 0.001913420083, 0.001853703282, 0.001789933095, 0.001760791424", \
                  "0.002536728998, 0.002521470881, 0.002503456262, 0.002492682311, 0.002479743818, 0.002327957643, 0.002176950449, 0.002010577402, 0.00192770168, 0.001837684702, 0.001796001293", \
                  "0.002531782457, 0.002517785453, 0.002501006857, 0.002491502455, 0.00248563309, 0.0024530565, 0.002314750762, 0.00210176668, 0.001998455006, 0.001884127075, 0.001830521372", \
                  "0.002525122336, 0.002512520459, 0.002497554508, 0.002488992438, 0.002484119041, 0.00247756957, 0.002464745463, 0.002273253807, 0.002130650004, 0.001973253662, 0.001897511994", \
                  "0.002518851279, 0.002507725703, 0.00249428209, 0.002486676387, 0.002482256039, 0.002476777973, 0.002473753848, 0.00244960798, 0.002309223434, 0.002090538201, 0.001987427246", \
                  "0.002514357904, 0.002504149111, 0.002491964529, 0.002484934496, 0.002480902861, 0.00247581773, 0.00247320757, 0.002469026096, 0.002439322559, 0.002199466795, 0.002072324971", \
                  "0.002507827395, 0.002498843684, 0.002488460822, 0.002482536148, 0.00247887834, 0.002474539836, 0.002472172633, 0.002469540061, 0.002467764635, 0.002408356539, 0.002230021611");
        }
        receiver_capacitance2_fall (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.001639920954, 0.001642124167, 0.001644030464, 0.001644784664, 0.001645600432, 0.001646959117, 0.001647774089, 0.001648980377, 0.001649680023, 0.001650518773, 0.001650934401", \
                  "0.001633702054, 0.001637880987, 0.001643762875, 0.001646049899, 0.001647356293, 0.001649569815, 0.001650928811, 0.001653053149, 0.001653945032, 0.00165474709, 0.001655143446", \
                  "0.001631243951, 0.001635493181, 0.001643107567, 0.001646536805, 0.001648362635, 0.001650562731, 0.001651685908, 0.001653344165, 0.001654460116, 0.001655661432, 0.001657096887", \
                  "0.001637070497, 0.001640205863, 0.001645916445, 0.001648717032, 0.001650204242, 0.001651844609, 0.001652797007, 0.001653972432, 0.001654622535, 0.001655795144, 0.001656673537", \
                  "0.001645834661, 0.00164718481, 0.001650181165, 0.001651603543, 0.001652420705, 0.001653573308, 0.001654083063, 0.001654666614, 0.001655124075, 0.001655529919, 0.001656163619", \
                  "0.001674780193, 0.00166943344, 0.001664242641, 0.001661603947, 0.001660070333, 0.001658500027, 0.00165771028, 0.001657122622, 0.001656786084, 0.001656618204, 0.001656658602", \
                  "0.001705018505, 0.001692462962, 0.001679101666, 0.001672039772, 0.001668221167, 0.001663882383, 0.001661713868, 0.001659530831, 0.001658609635, 0.001657642818, 0.001657319517", \
                  "0.001747465763, 0.00172492309, 0.001700075046, 0.001687051571, 0.001679833952, 0.001671612307, 0.001667499799, 0.001663203543, 0.001661125338, 0.001659233857, 0.00165836604", \
                  "0.00178915587, 0.001756949362, 0.001720936398, 0.001701958543, 0.001691526529, 0.001679318111, 0.001673304824, 0.001666827362, 0.001663863371, 0.00166084462, 0.001659520128", \
                  "0.001869189128, 0.001819140737, 0.001761959334, 0.00173148812, 0.001714563583, 0.001694654885, 0.001684797561, 0.001674140376, 0.001669197448, 0.001664118404, 0.001661854186", \
                  "0.001973473813, 0.00190192816, 0.001817889789, 0.001772156972, 0.001746525899, 0.001716062732, 0.001700891217, 0.001684378148, 0.001676659717, 0.001668765131, 0.001665202131", \
                  "0.002067768441, 0.001978887459, 0.001871346121, 0.001811613923, 0.001777762398, 0.001737106027, 0.00171681649, 0.001694566862, 0.001684190201, 0.001673360844, 0.001668547964", \
                  "0.002228764211, 0.002116100398, 0.001971090324, 0.001886801581, 0.001837966789, 0.001778373829, 0.001748120827, 0.001714730043, 0.001699056891, 0.001682664771, 0.001675274815");
        }
      }
    }
  }
}
