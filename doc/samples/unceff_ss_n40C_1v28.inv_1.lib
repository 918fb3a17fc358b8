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
  cell (sky130_fd_sc_hd__inv_1) {
    area : 3.7536;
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
      capacitance : 0.00174792303;
      rise_capacitance : 0.001795400998;
      fall_capacitance : 0.001700445061;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_13) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          values ("0.001735588834, 0.001723843273, 0.00171987434, 0.001719265106, 0.001719008088, 0.001718855479, 0.001718788857, 0.001718844795, 0.00171890198, 0.001718988705, 0.001719143455, 0.001719367059, 0.001719953222");
        }
        receiver_capacitance1_fall (receiver_13) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          values ("0.001746468131, 0.001744754921, 0.00174815127, 0.001750854964, 0.001752182346, 0.001753924746, 0.001754910273, 0.001755638159, 0.001756175137, 0.00175693521, 0.001757650774, 0.001758156034, 0.001758846001");
        }
        receiver_capacitance2_rise (receiver_13) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          values ("0.001676943757, 0.001695840824, 0.001743768238, 0.001808990979, 0.001871793908, 0.002036575299, 0.002184686447, 0.002385743812, 0.002473037285, 0.002483014438, 0.002481380334, 0.002480100115, 0.002478221221");
        }
        receiver_capacitance2_fall (receiver_13) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          values ("0.001632756091, 0.001643466846, 0.001645895538, 0.001647188152, 0.001648707774, 0.001653589484, 0.001658909077, 0.001666598774, 0.001674375632, 0.001689976728, 0.001711608882, 0.001732924863, 0.001774583586");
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
          values ("0.1424052599, 0.1755908826, 0.2501055703, 0.3346811144, 0.4188513085, 0.6115992973, 0.8040027229, 1.245701858, 1.68738985, 2.701889799, 3.716404268", \
                  "0.1493465537, 0.1845536112, 0.2598523075, 0.3450775982, 0.4296887237, 0.6230639987, 0.8158658267, 1.257998035, 1.699734224, 2.713810927, 3.727941434", \
                  "0.1819220286, 0.2160866445, 0.2913335875, 0.3768927045, 0.4619099976, 0.6560870962, 0.849465729, 1.292421814, 1.734660937, 2.749596274, 3.76401618", \
                  "0.2310538903, 0.2645247346, 0.3393331967, 0.4246682188, 0.5096406873, 0.7040050494, 0.8976694085, 1.34120742, 1.78386603, 2.799414062, 3.814233577", \
                  "0.2809775668, 0.3141104399, 0.3886673966, 0.4737956535, 0.5586333924, 0.7528895647, 0.946592599, 1.390368743, 1.833265417, 2.849222858, 3.864336497", \
                  "0.4227750805, 0.4554868316, 0.5296823535, 0.614497345, 0.6990861609, 0.8929512089, 1.086469876, 1.53024432, 1.973355778, 2.989892305, 4.005482449", \
                  "0.5652867598, 0.5977473328, 0.6717066638, 0.7563392938, 0.8407899848, 1.034409454, 1.227746869, 1.671298196, 2.114365476, 3.13105552, 4.146873889", \
                  "0.7666293036, 0.7987879316, 0.8724220496, 0.9568434756, 1.041145804, 1.234528468, 1.427692225, 1.870961003, 2.313878129, 3.330513595, 4.346447328", \
                  "0.963871967, 1.000229526, 1.073564845, 1.157769211, 1.241934478, 1.435114755, 1.628147028, 2.07119829, 2.513972281, 3.530457851, 4.546386104", \
                  "1.34202556, 1.390304353, 1.476598989, 1.56036313, 1.644224286, 1.837000375, 2.029787622, 2.472496918, 2.915039867, 3.931203741, 4.947001533", \
                  "1.850587236, 1.914628415, 2.028090119, 2.127652769, 2.211918824, 2.404020601, 2.596440754, 3.038684117, 3.48095564, 4.496732302, 5.512303929", \
                  "2.34007936, 2.419242595, 2.558440595, 2.679693063, 2.778328435, 2.971742882, 3.163724486, 3.605449553, 4.047446481, 5.062869059, 6.078230458", \
                  "3.280348498, 3.388738074, 3.577102141, 3.739278912, 3.870130964, 4.106285001, 4.2996501, 4.740078752, 5.181426587, 6.196094407, 7.211051657");
        }
        rise_transition (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.1315189743, 0.174774164, 0.2741582601, 0.3883099567, 0.5024624772, 0.7646891172, 1.026916112, 1.629294783, 2.231673425, 3.61543625, 4.999199312", \
                  "0.1315291553, 0.1747741299, 0.2741583026, 0.3883099746, 0.5024622993, 0.7646890783, 1.026916112, 1.629294642, 2.231673495, 3.615436001, 4.999199657", \
                  "0.1315377356, 0.1747741081, 0.2741583348, 0.3883101172, 0.5024623235, 0.7646890651, 1.026915991, 1.629294449, 2.231673517, 3.615435809, 4.999198904", \
                  "0.1315678055, 0.1747735542, 0.2741582518, 0.3883100828, 0.502462264, 0.764689093, 1.026916116, 1.629294691, 2.231673206, 3.615436176, 4.99919922", \
                  "0.1315780349, 0.17477281, 0.274158219, 0.3883101665, 0.5024621303, 0.7646891487, 1.02691607, 1.629294754, 2.231673273, 3.615436748, 4.999199229", \
                  "0.1315789913, 0.1747815612, 0.2741598402, 0.38831033, 0.502462387, 0.7646891674, 1.02691607, 1.629294693, 2.231673088, 3.615436586, 4.999199482", \
                  "0.135153159, 0.175465988, 0.274166058, 0.388310296, 0.50246205, 0.764689215, 1.026915795, 1.629294517, 2.231673211, 3.615436469, 4.999199438", \
                  "0.150466595, 0.185530061, 0.275796307, 0.38831536, 0.502463228, 0.764690646, 1.026916177, 1.629294841, 2.23167333, 3.615436523, 4.999198465", \
                  "0.173740426, 0.203633028, 0.285105783, 0.390254799, 0.502464773, 0.76469036, 1.026916318, 1.629294061, 2.231673637, 3.615436127, 4.999199081", \
                  "0.232670248, 0.255971574, 0.320451044, 0.41128762, 0.512092587, 0.764695864, 1.026917858, 1.629294502, 2.231672243, 3.615436408, 4.999198708", \
                  "0.314934216, 0.343199052, 0.395422091, 0.466938726, 0.552616055, 0.778708388, 1.027952485, 1.629294924, 2.23167322, 3.615436261, 4.999199636", \
                  "0.395482764, 0.427884291, 0.486307548, 0.543186576, 0.614251193, 0.815080138, 1.045324863, 1.62930039, 2.231676001, 3.615437738, 4.9991991", \
                  "0.554634331, 0.59371684, 0.663900852, 0.727101128, 0.780266867, 0.932457777, 1.126544978, 1.650437738, 2.231765087, 3.615439101, 4.999200084");
        }
        cell_fall (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.0248674957, 0.02929157239, 0.03921486043, 0.05055883666, 0.06188254291, 0.08786653043, 0.1138357532, 0.1734716643, 0.2330980598, 0.3700517865, 0.5069937705", \
                  "0.03513491719, 0.03954969882, 0.04950609161, 0.06086758595, 0.07220085168, 0.09819653708, 0.1241718736, 0.1838167558, 0.2434499132, 0.3804212219, 0.5173840901", \
                  "0.06408676928, 0.06865094518, 0.07862142338, 0.08999369858, 0.1013324483, 0.1273367427, 0.1533167519, 0.2129676082, 0.2726045957, 0.4095839013, 0.5465555296", \
                  "0.0998029297, 0.1066562617, 0.1193861234, 0.1312242783, 0.1425246868, 0.1684857606, 0.1944457937, 0.2540758391, 0.3137033477, 0.4506739187, 0.5876433745", \
                  "0.1313123295, 0.1401178339, 0.1563418164, 0.1712227803, 0.1838128879, 0.2097493695, 0.2356593954, 0.295236797, 0.3548409049, 0.4917865677, 0.6287458118", \
                  "0.2092167099, 0.2227957912, 0.2474799777, 0.2697742812, 0.288427745, 0.323479958, 0.3521517203, 0.4114832782, 0.4709428607, 0.6077410077, 0.7446334889", \
                  "0.2783240939, 0.2961638291, 0.3283098064, 0.3570615476, 0.3809426428, 0.425472875, 0.4616376068, 0.5281422608, 0.5873494068, 0.7238833488, 0.8606584398", \
                  "0.3670544136, 0.3904938396, 0.4323275486, 0.4693669216, 0.4999019616, 0.5563844186, 0.6019062836, 0.6850203666, 0.7515935116, 0.8878027566, 1.024325327", \
                  "0.449021206, 0.477799128, 0.528767922, 0.573546331, 0.610247704, 0.677713433, 0.731760862, 0.829874271, 0.908064155, 1.052086415, 1.188259326", \
                  "0.599293577, 0.638318528, 0.706654047, 0.765969895, 0.814158373, 0.901898809, 0.971537782, 1.096805264, 1.195835445, 1.374323114, 1.516912393", \
                  "0.79013009, 0.843031182, 0.934694789, 1.013307588, 1.07660482, 1.190713787, 1.28040547, 1.440202053, 1.565418063, 1.789321886, 1.965956254", \
                  "0.964242288, 1.030632852, 1.144835326, 1.24196704, 1.319649401, 1.458669157, 1.567121012, 1.758886657, 1.908111576, 2.173234717, 2.381233443", \
                  "1.278248466, 1.370811104, 1.528680854, 1.661481979, 1.766748746, 1.953091032, 2.096862901, 2.348172167, 2.541622432, 2.88183089, 3.146364266");
        }
        fall_transition (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.0171957033, 0.02280595386, 0.03572964354, 0.05057769049, 0.06542731237, 0.09954141253, 0.1336563514, 0.2120250117, 0.2903942792, 0.4704215763, 0.6504492255", \
                  "0.01720455827, 0.02280640715, 0.03572995677, 0.05057792741, 0.06542744943, 0.09954152982, 0.1336564381, 0.2120251882, 0.2903943257, 0.47042176, 0.6504493587", \
                  "0.0200860397, 0.0246715738, 0.0362720917, 0.0505786665, 0.0654279223, 0.0995419043, 0.133656707, 0.21202537, 0.2903944861, 0.4704218923, 0.6504494545", \
                  "0.0299248916, 0.0343242246, 0.043310254, 0.0550705791, 0.0679152157, 0.0998168782, 0.1336569863, 0.212025663, 0.2903946982, 0.4704220836, 0.6504494374", \
                  "0.0390297803, 0.0443646152, 0.0543914358, 0.0642052165, 0.075186712, 0.1037104509, 0.1349606481, 0.2120258755, 0.2903948531, 0.4704221897, 0.6504495598", \
                  "0.0625236784, 0.0699050478, 0.0836048373, 0.0962471841, 0.10699703, 0.1286462946, 0.1533342379, 0.2191105712, 0.2918876291, 0.4704229153, 0.6504503166", \
                  "0.0846033537, 0.0935958001, 0.1101389626, 0.125331563, 0.1382380978, 0.1629227487, 0.1837650784, 0.239374486, 0.3044059971, 0.47146456, 0.65045023", \
                  "0.114620087, 0.125527768, 0.14537544, 0.163485273, 0.178841538, 0.208212515, 0.232694267, 0.280758901, 0.33588252, 0.485929402, 0.653316596", \
                  "0.14395305, 0.156532678, 0.1792043, 0.199764637, 0.217163714, 0.250433867, 0.278181776, 0.330695213, 0.377908358, 0.5123065, 0.667915798", \
                  "0.201471086, 0.216997829, 0.244514057, 0.269180907, 0.289956755, 0.329622634, 0.362733883, 0.425510686, 0.47759333, 0.588047505, 0.72213692", \
                  "0.280983496, 0.300171921, 0.333550331, 0.363000666, 0.387641927, 0.434508892, 0.473613981, 0.547917831, 0.609704577, 0.72652374, 0.834776074", \
                  "0.359310145, 0.381929307, 0.420565209, 0.454191288, 0.482108909, 0.534976685, 0.579026025, 0.662792817, 0.732598494, 0.864835254, 0.974533334", \
                  "0.513360086, 0.542440555, 0.590872398, 0.63191599, 0.665508675, 0.728460511, 0.780616041, 0.87974943, 0.962570561, 1.120062456, 1.251075965");
        }
        receiver_capacitance1_rise (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.001667295062, 0.00169148904, 0.001717503004, 0.001729471769, 0.001735588834, 0.00174236809, 0.001745543496, 0.001749109263, 0.001751152989, 0.001754811959, 0.00175741508", \
                  "0.001660938254, 0.001685007723, 0.001707906472, 0.00171848644, 0.001723843273, 0.00172968808, 0.001732361526, 0.0017350324, 0.00173614576, 0.001737094289, 0.001737384038", \
                  "0.001664682027, 0.001684925338, 0.001705441413, 0.001715213262, 0.00171987434, 0.001725332314, 0.001727839316, 0.001730364264, 0.001731437041, 0.001732445514, 0.001732841099", \
                  "0.00166884108, 0.001686633844, 0.001705316267, 0.001714494562, 0.001719265106, 0.001724461711, 0.00172686207, 0.001729162533, 0.001730214163, 0.001731215024, 0.001731621627", \
                  "0.001671347209, 0.00168793526, 0.001705580129, 0.001714384991, 0.001719008088, 0.001724101432, 0.001726486682, 0.001728782363, 0.001729783903, 0.001730778494, 0.001731185833", \
                  "0.001674616893, 0.001689674715, 0.001706074934, 0.001714425664, 0.001718855479, 0.00172368896, 0.00172603241, 0.001728339896, 0.001729362776, 0.001730345632, 0.001730750618", \
                  "0.001676085184, 0.001690542582, 0.001706451948, 0.001714486754, 0.001718788857, 0.001723597904, 0.001725875064, 0.001728212445, 0.001729222564, 0.001730196222, 0.001730598461", \
                  "0.001677547994, 0.001691309537, 0.001706745444, 0.001714635893, 0.001718844795, 0.001723603641, 0.001725842597, 0.001728143477, 0.001729139943, 0.00173010301, 0.00173050176", \
                  "0.001678878767, 0.001691993005, 0.001706958183, 0.00171473093, 0.00171890198, 0.00172362281, 0.001725840739, 0.001728117653, 0.001729103888, 0.00173005825, 0.001730453898", \
                  "0.001681424331, 0.001693404369, 0.001707411216, 0.001714899676, 0.001718988705, 0.001723658825, 0.001725856031, 0.001728106267, 0.001729078753, 0.001730019686, 0.001730410004", \
                  "0.001684639484, 0.001695400316, 0.001708202162, 0.001715223036, 0.001719143455, 0.001723710096, 0.001725884615, 0.001728115497, 0.001729077185, 0.001730005099, 0.001730389335", \
                  "0.001687452334, 0.001697274067, 0.001709077666, 0.001715644743, 0.001719367059, 0.00172378278, 0.001725921106, 0.001728132664, 0.001729087204, 0.001730006035, 0.001730385323", \
                  "0.001692245967, 0.001700605632, 0.001710827707, 0.001716616834, 0.001719953222, 0.00172400864, 0.00172603347, 0.001728179718, 0.001729118606, 0.001730022763, 0.001730394189");
        }
        receiver_capacitance1_fall (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.001677617543, 0.00169671657, 0.001723109154, 0.001738006403, 0.001746468131, 0.001757548851, 0.001763304986, 0.001772017912, 0.001770733025, 0.00177557536, 0.001776717385", \
                  "0.001706568265, 0.00171117477, 0.001728124016, 0.001738555711, 0.001744754921, 0.001752462148, 0.001756398487, 0.001761392634, 0.001764503938, 0.001769482248, 0.001772329093", \
                  "0.001720758135, 0.001726061699, 0.001737509163, 0.001744163214, 0.00174815127, 0.001753280411, 0.001756018085, 0.001759230197, 0.001760870284, 0.001763069292, 0.001764711155", \
                  "0.001724862333, 0.001731968056, 0.00174203893, 0.001747657836, 0.001750854964, 0.001754795894, 0.001756876722, 0.001759341328, 0.001760593756, 0.001762102734, 0.001762972245", \
                  "0.001727899203, 0.001734858299, 0.001744024913, 0.001749231752, 0.001752182346, 0.001755722337, 0.001757527219, 0.001759624087, 0.001760689951, 0.001761946667, 0.001762626012", \
                  "0.001733632976, 0.001739630772, 0.001746836977, 0.001751431555, 0.001753924746, 0.001756914002, 0.001758482524, 0.001760207887, 0.00176104111, 0.001761994815, 0.001762485437", \
                  "0.001737010843, 0.001742368814, 0.001748729396, 0.001752636546, 0.001754910273, 0.001757432746, 0.001758901119, 0.001760519672, 0.001761277989, 0.001762109796, 0.001762524245", \
                  "0.001740099804, 0.001744739199, 0.001750308173, 0.001753642687, 0.001755638159, 0.001758149724, 0.001759407455, 0.001760754497, 0.001761473744, 0.001762236673, 0.001762599591", \
                  "0.001742226015, 0.001746379003, 0.001751361977, 0.001754363838, 0.001756175137, 0.001758500096, 0.001759742265, 0.001760893809, 0.001761588314, 0.001762322898, 0.001762661988", \
                  "0.001745084048, 0.001748600993, 0.001752810239, 0.001755376418, 0.00175693521, 0.001758960221, 0.001760055459, 0.001761296937, 0.001761802879, 0.001762425114, 0.001762745847", \
                  "0.00174761441, 0.001750580677, 0.001754127477, 0.001756309839, 0.001757650774, 0.001759410707, 0.001760370081, 0.001761527405, 0.001762114218, 0.00176250197, 0.001762810774", \
                  "0.001749472909, 0.001751921403, 0.001755027754, 0.001756959053, 0.001758156034, 0.001759737241, 0.001760603884, 0.001761660965, 0.001762201053, 0.001762685273, 0.001762849083", \
                  "0.001751845949, 0.00175369792, 0.001756237287, 0.00175784223, 0.001758846001, 0.001760192325, 0.001760937968, 0.001761859089, 0.001762331499, 0.001762893655, 0.001763152657");
        }
        receiver_capacitance2_rise (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.001694088283, 0.001684958298, 0.001678620503, 0.001677196071, 0.001676943757, 0.001677133509, 0.001677440705, 0.001677954899, 0.001678225609, 0.001678181554, 0.001677185181", \
                  "0.001760741505, 0.001735467282, 0.001711647235, 0.001700991436, 0.001695840824, 0.001690184436, 0.001687611488, 0.001685050141, 0.001683971698, 0.001682944946, 0.001682512149", \
                  "0.001933109313, 0.001868546466, 0.001798289266, 0.001762820586, 0.001743768238, 0.001721970773, 0.001711514564, 0.001700479884, 0.001695413921, 0.001690254669, 0.001687989207", \
                  "0.002152062375, 0.002040767928, 0.001913532227, 0.001846109901, 0.001808990979, 0.001765438947, 0.001744031359, 0.001721112399, 0.001710695557, 0.001699783495, 0.001694935188", \
                  "0.002342495867, 0.002195703029, 0.00202128851, 0.001925495788, 0.001871793908, 0.001807837259, 0.001776035214, 0.001741479835, 0.001725515681, 0.001709157997, 0.001701750866", \
                  "0.00254615724, 0.002508736566, 0.002289174242, 0.00212951958, 0.002036575299, 0.001921787521, 0.001863046576, 0.001797802149, 0.001767118581, 0.001734978016, 0.001720659969", \
                  "0.002540501537, 0.002523917801, 0.002480437881, 0.002313603525, 0.002184686447, 0.002028078695, 0.001945649004, 0.001852327417, 0.001807783364, 0.001760619661, 0.001739221378", \
                  "0.002533952256, 0.002519176305, 0.002501240549, 0.002476341574, 0.002385743812, 0.002165788422, 0.002054967328, 0.001926181445, 0.001863440703, 0.001796140542, 0.001765232378", \
                  "0.002529392156, 0.002515653293, 0.002499321059, 0.002489452467, 0.002473037285, 0.002297771941, 0.002156553783, 0.001996699035, 0.001917251882, 0.001830926649, 0.001790894299", \
                  "0.002523102621, 0.002510758865, 0.002496089793, 0.002487877646, 0.002483014438, 0.002463536514, 0.0023565631, 0.002128339908, 0.002019571635, 0.001898329576, 0.001841104435", \
                  "0.002517161756, 0.002506150246, 0.00249301476, 0.002485651027, 0.002481380334, 0.002475925385, 0.002467734666, 0.002304630152, 0.00215252585, 0.001988640564, 0.001909315237", \
                  "0.002512810059, 0.002502790697, 0.002490782176, 0.002484024092, 0.002480100115, 0.002475213553, 0.002472483609, 0.002437980664, 0.002280051387, 0.002073812551, 0.001974653721", \
                  "0.002506360545, 0.002497819074, 0.00248750648, 0.002481646371, 0.002478221221, 0.002473941461, 0.002471710072, 0.002468712145, 0.002452120908, 0.002231580281, 0.002097309381");
        }
        receiver_capacitance2_fall (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.001626700302, 0.001632941672, 0.001633512735, 0.001633563935, 0.001632756091, 0.001627442653, 0.001621792353, 0.001601529608, 0.001595713033, 0.001593452928, 0.001593727071", \
                  "0.001595583608, 0.001633194555, 0.001639615306, 0.001642236262, 0.001643466846, 0.001644452926, 0.001644653199, 0.001642517964, 0.001638688484, 0.001624521858, 0.001605747369", \
                  "0.00161798549, 0.001630434839, 0.00163941645, 0.001643703037, 0.001645895538, 0.00164828841, 0.001649414032, 0.001650419025, 0.001650622632, 0.001649502054, 0.001647029948", \
                  "0.001624513199, 0.0016328144, 0.001640911279, 0.001645001215, 0.001647188152, 0.001649664641, 0.001650842059, 0.001652036353, 0.001652526281, 0.001652699238, 0.001652324047", \
                  "0.00163083262, 0.001637057993, 0.001643552611, 0.001646890535, 0.001648707774, 0.001650810587, 0.001651825816, 0.001652874874, 0.001653325113, 0.001653642422, 0.001653589565", \
                  "0.001650281031, 0.00165139381, 0.001652639067, 0.001653233687, 0.001653589484, 0.001654194573, 0.001654445369, 0.001654710981, 0.001654822912, 0.001654889216, 0.001654866965", \
                  "0.001670564113, 0.001666657839, 0.001662396681, 0.001660118687, 0.001658909077, 0.001657655935, 0.001657055231, 0.001656440188, 0.001656129793, 0.001655782776, 0.001655602455", \
                  "0.001699278022, 0.00168840699, 0.001676381799, 0.001670046014, 0.001666598774, 0.001662678786, 0.001660760405, 0.001658864682, 0.001657923913, 0.001656937559, 0.001656484085", \
                  "0.001727773828, 0.00171008633, 0.001690395937, 0.001680083137, 0.001674375632, 0.001667943451, 0.001664572983, 0.001661306768, 0.001659717001, 0.001658062748, 0.001657316818", \
                  "0.001783601151, 0.001752842867, 0.001718226251, 0.001700021355, 0.001689976728, 0.001678235296, 0.001672450337, 0.001666191186, 0.001663302892, 0.001660302019, 0.001658956294", \
                  "0.001858779043, 0.001811163934, 0.001756702291, 0.001727691645, 0.001711608882, 0.001692617428, 0.001683233272, 0.001673045534, 0.001668331853, 0.001663430141, 0.001661232954", \
                  "0.001929500378, 0.001866961076, 0.001794163076, 0.001754864233, 0.001732924863, 0.001706876538, 0.001693948091, 0.001679869976, 0.001673341382, 0.001666544479, 0.001663495849", \
                  "0.002057517963, 0.001970768658, 0.001865842839, 0.001807581547, 0.001774583586, 0.001734975358, 0.00171514508, 0.001693423674, 0.001683305935, 0.001672745398, 0.001668000599");
        }
      }
    }
  }
}
