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
  lu_table_template (driver_waveform_7_17) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.01, 0.02817269114, 0.0793700526, 0.2236067977, 0.6299605249, 1.77476833, 5");
    index_2 ("0, 0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.995, 1");
  }
  normalized_driver_waveform (driver_waveform_7_17) {
    driver_waveform_name : "unceff_inv_1_edge";
    index_1 ("0.01, 0.02817269114, 0.0793700526, 0.2236067977, 0.6299605249, 1.77476833, 5");
    index_2 ("0, 0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.995, 1");
    values ("0, 0.000511744, 0.0020469743, 0.00339763, 0.0047295104, 0.006542158, 0.0080112063, 0.0093931523, 0.010805683, 0.0123504254, 0.0141684176, 0.016542158, 0.0203402036, 0.02398338, 0.028699099, 0.035753739, 0.038105286", \
            "0, 0.001441720565, 0.005766877472, 0.009572038059, 0.01332430357, 0.01843101967, 0.02256972407, 0.02646303786, 0.03044251697, 0.03479447202, 0.0399162453, 0.04660371081, 0.05730382737, 0.06756763572, 0.08085308521, 0.1007279046, 0.1073528453", \
            "0, 0.00406171482, 0.01624684579, 0.02696700718, 0.03753814892, 0.05192514246, 0.06358498654, 0.07455349921, 0.08576476281, 0.09802539136, 0.112454805, 0.1312951951, 0.161440303, 0.1903562132, 0.2277848997, 0.2837776145, 0.3024418554", \
            "0, 0.01144294371, 0.04577173683, 0.07597331642, 0.1057550675, 0.1462871001, 0.1791360187, 0.2100372707, 0.2416224173, 0.2761639075, 0.3168154489, 0.3698938978, 0.4548207793, 0.5362846801, 0.6417313626, 0.7994779085, 0.852060098", \
            "0, 0.03223785189, 0.1289513005, 0.2140372778, 0.2979404854, 0.4121301288, 0.5046743726, 0.5917315154, 0.6807153735, 0.7780280468, 0.8925543789, 1.042090654, 1.281352534, 1.510858265, 1.807929947, 2.252344419, 2.400482597", \
            "0, 0.09082270442, 0.363290516, 0.6030006121, 0.8393785274, 1.161081483, 1.421803523, 1.667066922, 1.917758397, 2.191914386, 2.514565884, 2.935849813, 3.609914917, 4.256494327, 5.0934252, 6.345460365, 6.762805479", \
            "0, 0.255872, 1.02348715, 1.698815, 2.3647552, 3.271079, 4.00560315, 4.69657615, 5.4028415, 6.1752127, 7.0842088, 8.271079, 10.1701018, 11.99169, 14.3495495, 17.8768695, 19.052643");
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
      capacitance : 0.001792276476;
      rise_capacitance : 0.001881209166;
      fall_capacitance : 0.001703343786;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_13) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          values ("0.001727267083, 0.001720794521, 0.001718520726, 0.00171779603, 0.001717391386, 0.00171691671, 0.001716681088, 0.001716542455, 0.00171652136, 0.00171664701, 0.001716982506, 0.001717373552, 0.001718177713");
        }
        receiver_capacitance1_fall (receiver_13) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          values ("0.001737697775, 0.001741765521, 0.00174568392, 0.001748203286, 0.001749631241, 0.001751726921, 0.001752871151, 0.001753913466, 0.001754631921, 0.001755610835, 0.001756580969, 0.001757229761, 0.001758054964");
        }
        receiver_capacitance2_rise (receiver_13) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          values ("0.001689409204, 0.001722170387, 0.001812370878, 0.001932707072, 0.002045026947, 0.002331524457, 0.0024781981, 0.002485853496, 0.002484916617, 0.002483381527, 0.00248187774, 0.002480620404, 0.002478900461");
        }
        receiver_capacitance2_fall (receiver_13) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          values ("0.001650517949, 0.001649400213, 0.001650455073, 0.001653413423, 0.001657056332, 0.001668456356, 0.001680330003, 0.001697153271, 0.001713777592, 0.001746551059, 0.00179145478, 0.001834800949, 0.001916661969");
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
          values ("0.1483942156, 0.1815095071, 0.2560265001, 0.3406335168, 0.4248395843, 0.6176970963, 0.810241117, 1.25218784, 1.693959609, 2.708583261, 3.723114019", \
                  "0.1681989484, 0.2016924882, 0.2768469663, 0.3620206352, 0.4466330579, 0.640066307, 0.8329388191, 1.275247343, 1.717190066, 2.731959002, 3.746570277", \
                  "0.2317870025, 0.2649867028, 0.339992259, 0.4253489904, 0.5102376845, 0.7042855696, 0.8976342027, 1.340648416, 1.782988927, 2.798218414, 3.812996066", \
                  "0.3188066931, 0.3555174791, 0.4326512022, 0.5176962528, 0.6024578433, 0.7965116004, 0.9900094544, 1.433417457, 1.876072875, 2.891771076, 3.906818463", \
                  "0.3998578717, 0.4389858439, 0.5228951131, 0.6114889547, 0.6960204857, 0.8898294758, 1.083259428, 1.526729726, 1.96952035, 2.985495471, 4.000738975", \
                  "0.6073936217, 0.6564356327, 0.7553077537, 0.8558762757, 0.9514595827, 1.155433362, 1.348399393, 1.791409152, 2.234122031, 3.250285736, 4.265787742", \
                  "0.7998501686, 0.8557980586, 0.9692362806, 1.083512669, 1.186128994, 1.407322577, 1.613469591, 2.057659621, 2.500015324, 3.51591019, 4.531406482", \
                  "1.051554018, 1.120741597, 1.251441149, 1.381668571, 1.499757863, 1.739259997, 1.961562292, 2.43372626, 2.875926198, 3.891080952, 4.906315741", \
                  "1.289249941, 1.369272879, 1.5214138, 1.664234272, 1.793796316, 2.058496649, 2.292217135, 2.79205029, 3.252888738, 4.267121375, 5.281918316", \
                  "1.742320625, 1.838778671, 2.026048956, 2.202594265, 2.352565747, 2.654756587, 2.924181912, 3.46496066, 3.96621962, 5.02118092, 6.034715095", \
                  "2.348901106, 2.467642259, 2.691008641, 2.906332522, 3.091655001, 3.444578913, 3.74974577, 4.366751822, 4.904857895, 6.048323105, 7.09798286", \
                  "2.920061969, 3.067767378, 3.327091071, 3.572329811, 3.786035667, 4.197241981, 4.536338011, 5.213427167, 5.80731521, 7.009911607, 8.126987907", \
                  "3.990173253, 4.192732334, 4.54379723, 4.84405662, 5.10063047, 5.60458263, 6.02643794, 6.81270883, 7.49322547, 8.84847704, 10.04729407");
        }
        rise_transition (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.1315186038, 0.1747742014, 0.2741581147, 0.3883100952, 0.5024623589, 0.7646890404, 1.02691591, 1.629294503, 2.231673267, 3.615436469, 4.999198744", \
                  "0.1315763617, 0.1747741715, 0.274158327, 0.38830999, 0.5024623131, 0.7646891903, 1.026915937, 1.629294467, 2.231673584, 3.615436178, 4.999199124", \
                  "0.135184435, 0.1766310445, 0.2741971219, 0.388310124, 0.5024623925, 0.7646890889, 1.026916206, 1.629294778, 2.2316732, 3.615436205, 4.999199324", \
                  "0.1518082569, 0.1906152822, 0.2835016361, 0.3927667503, 0.5039456796, 0.7646890667, 1.026916133, 1.629294842, 2.231673212, 3.615436436, 4.999199626", \
                  "0.1688696516, 0.2101608674, 0.299540706, 0.4052998511, 0.5135952238, 0.7673885181, 1.026916009, 1.629294686, 2.231673048, 3.615436671, 4.999199012", \
                  "0.214898497, 0.257914776, 0.354400627, 0.460720542, 0.561202127, 0.800562839, 1.049035466, 1.633067019, 2.231673205, 3.615436246, 4.999199418", \
                  "0.25746057, 0.305610958, 0.404306764, 0.513266696, 0.621072968, 0.853460673, 1.089933445, 1.659041029, 2.241766216, 3.615436555, 4.99919943", \
                  "0.313795157, 0.365900095, 0.47546766, 0.586846892, 0.694029071, 0.940041333, 1.171809723, 1.714005404, 2.283098876, 3.623637529, 4.999198473", \
                  "0.365356352, 0.423072914, 0.53948154, 0.660324197, 0.77002164, 1.015017901, 1.258923665, 1.788340526, 2.338524914, 3.656221241, 5.00654394", \
                  "0.463761805, 0.529388805, 0.659181264, 0.790951139, 0.914032685, 1.167994022, 1.410550757, 1.966637501, 2.491580257, 3.756538472, 5.073792331", \
                  "0.603431398, 0.672664961, 0.817838039, 0.962142121, 1.093327893, 1.376234763, 1.631009517, 2.185574267, 2.742039776, 3.955206749, 5.222262066", \
                  "0.750414737, 0.817733335, 0.96851108, 1.12546576, 1.266091931, 1.562098053, 1.838203123, 2.403978534, 2.960164955, 4.209018339, 5.421238117", \
                  "1.041231858, 1.12134341, 1.268429523, 1.43473805, 1.5918096, 1.91417979, 2.20757479, 2.83932693, 3.40155559, 4.67458642, 5.92571968");
        }
        cell_fall (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.02818381627, 0.03255822129, 0.04248193858, 0.05382663169, 0.06515080483, 0.09113601188, 0.1171061246, 0.1767452284, 0.2363758706, 0.3733483347, 0.5103180503", \
                  "0.04243137102, 0.04750251465, 0.05826582476, 0.07008697262, 0.08149801532, 0.1074647597, 0.1334262875, 0.1930567402, 0.2526840856, 0.3896524151, 0.5266183962", \
                  "0.07405080828, 0.08097911838, 0.09515162288, 0.1095063634, 0.1228912371, 0.1515533736, 0.1789164289, 0.2392142025, 0.298774172, 0.4356738697, 0.5726109729", \
                  "0.1095765439, 0.1192754774, 0.13790756, 0.1557458877, 0.1720131513, 0.2054510175, 0.2360525498, 0.3011585208, 0.363331085, 0.5007295043, 0.6375596415", \
                  "0.1405575811, 0.1522557814, 0.1749824252, 0.1966677421, 0.2153864945, 0.2534098129, 0.2874823091, 0.3579524745, 0.423122694, 0.565650202, 0.70270174", \
                  "0.217752659, 0.2342448003, 0.2649173489, 0.2946746876, 0.3207155434, 0.3714537627, 0.4140657095, 0.499571893, 0.5751338637, 0.7327767587, 0.8792000317", \
                  "0.2850039186, 0.3063874616, 0.3454016176, 0.3808895336, 0.4120568306, 0.4735347916, 0.5255961086, 0.6244238226, 0.7104306486, 0.8837129066, 1.041459907", \
                  "0.370323343, 0.397766441, 0.447811516, 0.492778181, 0.530087897, 0.60289243, 0.665388682, 0.784845598, 0.88353478, 1.079253203, 1.251301763", \
                  "0.448789231, 0.481596304, 0.541549654, 0.595379779, 0.639959987, 0.722972761, 0.793654803, 0.930142174, 1.043648615, 1.258616048, 1.447254558", \
                  "0.593421153, 0.635372594, 0.712696288, 0.782371882, 0.840029425, 0.946378382, 1.03150788, 1.194500177, 1.332030135, 1.591082178, 1.804938432", \
                  "0.777017657, 0.832844501, 0.931183893, 1.020097067, 1.093908401, 1.230045225, 1.338678455, 1.534546673, 1.69760673, 2.00921331, 2.266105342", \
                  "0.943206042, 1.012999927, 1.133717409, 1.239166639, 1.32718605, 1.489995178, 1.619908468, 1.852776896, 2.036968526, 2.390322877, 2.684520754", \
                  "1.240616969, 1.337113645, 1.503068833, 1.643461357, 1.755962639, 1.965254159, 2.133053825, 2.43371676, 2.668630633, 3.090887245, 3.444054162");
        }
        fall_transition (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.0175228924, 0.02300306021, 0.03576003362, 0.05057781683, 0.06542742023, 0.0995414628, 0.1336563814, 0.2120251267, 0.2903943128, 0.4704217349, 0.6504492995", \
                  "0.02060022286, 0.02601023248, 0.0383408308, 0.05234443261, 0.06661583564, 0.1000043178, 0.1337394285, 0.2120252931, 0.2903944211, 0.4704216443, 0.6504493398", \
                  "0.0298201843, 0.0359793579, 0.048956423, 0.0633525313, 0.0773001802, 0.1090726941, 0.1406952298, 0.2154408822, 0.2920359539, 0.4704258599, 0.6504494691", \
                  "0.0414310796, 0.0489622383, 0.063750916, 0.0792083767, 0.0935541639, 0.125833576, 0.1574991728, 0.229658608, 0.3025760832, 0.4755776182, 0.65231513", \
                  "0.0510170002, 0.0598883022, 0.0772058733, 0.0939735973, 0.1096372751, 0.1426114255, 0.1746716137, 0.2470742627, 0.3190979143, 0.4865285024, 0.6593749803", \
                  "0.0763248761, 0.0869369831, 0.1087235388, 0.1302811884, 0.1492383815, 0.1873234499, 0.2223235057, 0.2961785, 0.3684502602, 0.5338199161, 0.698042386", \
                  "0.1008048232, 0.1131861383, 0.136892614, 0.161284676, 0.18321684, 0.226931482, 0.264949998, 0.344837274, 0.417996505, 0.583098499, 0.748544175", \
                  "0.131627477, 0.147566392, 0.175590275, 0.201884239, 0.226323429, 0.276372427, 0.319999984, 0.406811691, 0.486325935, 0.654132171, 0.818637913", \
                  "0.160806584, 0.179029931, 0.212451146, 0.241521704, 0.267212127, 0.32134463, 0.369507497, 0.464326096, 0.548429844, 0.724185791, 0.890072219", \
                  "0.217387724, 0.23913147, 0.279550342, 0.316653234, 0.347121656, 0.405585692, 0.459491957, 0.568957975, 0.66349186, 0.855273133, 1.030567161", \
                  "0.296309846, 0.321064061, 0.368436355, 0.41257887, 0.450094638, 0.520313445, 0.577847212, 0.6996627, 0.808165868, 1.021214624, 1.211963675", \
                  "0.37577154, 0.402476417, 0.454384636, 0.503798453, 0.546190421, 0.627526164, 0.693397709, 0.821569633, 0.939296254, 1.17552492, 1.377971366", \
                  "0.529207544, 0.564797925, 0.623332867, 0.679530085, 0.729059055, 0.825728221, 0.906751334, 1.056516807, 1.183609043, 1.450598061, 1.685674658");
        }
        receiver_capacitance1_rise (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.001654917984, 0.001685327514, 0.001710274477, 0.001721566852, 0.001727267083, 0.001733434148, 0.001736217014, 0.001738868284, 0.00173975208, 0.001739533341, 0.001738252621", \
                  "0.001657769101, 0.001681926873, 0.001705018143, 0.0017155214, 0.001720794521, 0.001726659149, 0.001729090302, 0.001731585525, 0.001732581251, 0.001733900505, 0.001733195045", \
                  "0.001659962594, 0.001681700132, 0.001703216306, 0.001713389321, 0.001718520726, 0.001724019809, 0.001726564922, 0.001729057388, 0.001730097748, 0.001730956683, 0.001731204076", \
                  "0.001662423568, 0.001682158808, 0.001702687899, 0.001712677027, 0.00171779603, 0.001723302374, 0.001725860872, 0.001728389576, 0.001729428066, 0.001730372505, 0.001730696354", \
                  "0.001663904951, 0.00168255331, 0.001702471291, 0.001712291081, 0.001717391386, 0.001722999014, 0.001725574675, 0.001728101954, 0.001729173811, 0.001730128083, 0.001730491157", \
                  "0.00166666202, 0.001683552993, 0.00170227561, 0.001711837582, 0.00171691671, 0.00172256083, 0.001725180124, 0.001727778549, 0.001728884212, 0.001729905038, 0.001730275081", \
                  "0.001668708336, 0.001684542847, 0.001702391909, 0.001711749519, 0.001716681088, 0.001722407881, 0.001724984484, 0.001727624998, 0.001728749501, 0.001729767546, 0.001730184015", \
                  "0.001671095394, 0.001685824703, 0.001702699548, 0.001711695371, 0.001716542455, 0.001722183042, 0.001724803781, 0.00172753653, 0.001728639175, 0.001729781527, 0.001730126081", \
                  "0.001673151164, 0.00168700879, 0.001703108542, 0.001711776364, 0.00171652136, 0.001722055953, 0.001724688148, 0.001727417724, 0.001728567538, 0.001729638362, 0.001730079102", \
                  "0.001676517992, 0.001689124053, 0.001703995695, 0.001712119375, 0.00171664701, 0.001721966538, 0.001724569982, 0.001727275118, 0.001728466357, 0.00172957661, 0.001730033088", \
                  "0.001680248581, 0.001691637419, 0.001705215324, 0.001712731781, 0.001716982506, 0.001722016717, 0.001724538095, 0.001727180143, 0.001728381473, 0.001729510574, 0.001729994741", \
                  "0.00168332481, 0.001693771305, 0.001706342036, 0.001713370097, 0.001717373552, 0.00172215827, 0.001724581015, 0.001727152776, 0.0017283399, 0.00172947037, 0.001729968207", \
                  "0.001688296535, 0.001697310263, 0.001708329944, 0.001714580512, 0.001718177713, 0.001722527054, 0.001724766345, 0.001727182219, 0.001728323177, 0.001729432086, 0.001729932183");
        }
        receiver_capacitance1_fall (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.00166623694, 0.001690357733, 0.001716341222, 0.001730765239, 0.001737697775, 0.001746284434, 0.001750553276, 0.001754881431, 0.001756745775, 0.001758571242, 0.001759346618", \
                  "0.001684635159, 0.001704865896, 0.001724105266, 0.001735448256, 0.001741765521, 0.001748614783, 0.001751592975, 0.001753623359, 0.001754507272, 0.001755918325, 0.00175665914", \
                  "0.001703502408, 0.00171906998, 0.00173284581, 0.001740984646, 0.00174568392, 0.00175119352, 0.001753936788, 0.001756439804, 0.001757258781, 0.001756861068, 0.001755904998", \
                  "0.001715584743, 0.001726361378, 0.001737741833, 0.001744340731, 0.001748203286, 0.001752893941, 0.001755202834, 0.001757548428, 0.001758748559, 0.00175896426, 0.001758663547", \
                  "0.001720846089, 0.001730449677, 0.001740258671, 0.001746191808, 0.001749631241, 0.001753755379, 0.001755902935, 0.001758118052, 0.001759084454, 0.001759720781, 0.001760837198", \
                  "0.00172914522, 0.001736122611, 0.001744090501, 0.001748910179, 0.001751726921, 0.001755158546, 0.001756978724, 0.001758892797, 0.001759825351, 0.001760817069, 0.001760795433", \
                  "0.001733440252, 0.001739306756, 0.001746220043, 0.001750399284, 0.001752871151, 0.001755956213, 0.001757551491, 0.001759326579, 0.001760250057, 0.001760950019, 0.001761228613", \
                  "0.001737207572, 0.001742135273, 0.001748148398, 0.001751748816, 0.001753913466, 0.001756605332, 0.001758064919, 0.001759686545, 0.001760496235, 0.00176121742, 0.001761549064", \
                  "0.001739711955, 0.001744050905, 0.001749394136, 0.00175267378, 0.001754631921, 0.00175709206, 0.001758421731, 0.001759923189, 0.001760687587, 0.001761406455, 0.00176179045", \
                  "0.001743023018, 0.001746592355, 0.001751113584, 0.001753922631, 0.001755610835, 0.001757890165, 0.001758914465, 0.001760283027, 0.001760942647, 0.001761634457, 0.001761952734", \
                  "0.001745876387, 0.001748825075, 0.001752634925, 0.001755061925, 0.001756580969, 0.001758329419, 0.001759366868, 0.001760546374, 0.001761171915, 0.001761807611, 0.001762118172", \
                  "0.001747761776, 0.001750319134, 0.001753658046, 0.001755880863, 0.001757229761, 0.001758754481, 0.001759688267, 0.001760752395, 0.00176133187, 0.001761923321, 0.001762232896", \
                  "0.001750221567, 0.001752273598, 0.001755015044, 0.00175694629, 0.001758054964, 0.001759360276, 0.001760211534, 0.001761040742, 0.001761548551, 0.001762081042, 0.001762365573");
        }
        receiver_capacitance2_rise (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.001738053016, 0.00171405115, 0.001698485378, 0.001692250622, 0.001689409204, 0.001686483393, 0.001685792526, 0.001685422076, 0.001685735731, 0.001687494467, 0.001689256861", \
                  "0.001856832654, 0.001807498604, 0.001758562703, 0.001734486233, 0.001722170387, 0.001708058036, 0.001701381771, 0.001694559562, 0.001691663649, 0.001689236956, 0.001688607734", \
                  "0.00216703967, 0.002050622082, 0.001919544205, 0.001850381191, 0.001812370878, 0.00176805839, 0.001746217837, 0.001722783246, 0.001712047991, 0.001701180917, 0.001696493431", \
                  "0.002510616941, 0.002342461988, 0.0021235814, 0.002002027918, 0.001932707072, 0.001849465397, 0.001807846779, 0.001762239456, 0.001740946356, 0.001719035453, 0.001709239287", \
                  "0.002558264781, 0.002520253881, 0.0023052509, 0.002140265428, 0.002045026947, 0.001927481101, 0.001867421386, 0.001800934433, 0.001769617551, 0.00173687171, 0.001722156926", \
                  "0.002548093658, 0.002529377211, 0.002506271115, 0.002460545164, 0.002331524457, 0.002128561088, 0.002024886086, 0.001905520999, 0.001847814465, 0.001786389709, 0.001758215546", \
                  "0.002541490742, 0.002524592113, 0.002504684229, 0.002493115912, 0.0024781981, 0.002314379879, 0.002167522455, 0.002003964121, 0.001922692491, 0.001834606419, 0.001793823668", \
                  "0.002535306672, 0.002520084006, 0.002501901227, 0.0024917874, 0.002485853496, 0.002466725871, 0.002364314668, 0.002132599574, 0.00202267315, 0.001900312734, 0.001842700066", \
                  "0.002530965293, 0.002516733553, 0.002499799045, 0.002490389027, 0.002484916617, 0.002477802193, 0.002460723047, 0.002253417451, 0.002116383758, 0.001963494486, 0.001890206994", \
                  "0.002524922398, 0.002512098145, 0.00249688015, 0.002488232619, 0.002483381527, 0.002477246031, 0.002474067752, 0.00244534065, 0.00229597476, 0.002082648914, 0.00198131598", \
                  "0.002519192549, 0.002507763068, 0.002493993076, 0.002486192486, 0.00248187774, 0.002476286008, 0.002473493793, 0.002469819861, 0.002454681416, 0.002237348604, 0.002101091262", \
                  "0.002515112273, 0.00250451707, 0.002491889877, 0.002484682924, 0.002480620404, 0.00247553523, 0.00247293627, 0.002469861836, 0.002467815236, 0.002392058107, 0.002212617354", \
                  "0.002509143754, 0.00249909501, 0.002488795816, 0.002482471797, 0.002478900461, 0.002474394279, 0.002472133232, 0.002469368566, 0.002468080816, 0.002464723992, 0.002419439246");
        }
        receiver_capacitance2_fall (del_1_13_11) {
          index_1 ("0.01, 0.02817269114, 0.0793700526, 0.1514884252, 0.2236067977, 0.4267836613, 0.6299605249, 0.9161624762, 1.202364427, 1.77476833, 2.581076247, 3.387384165, 5");
          index_2 ("0.0005, 0.001148582294, 0.002638482571, 0.004349755649, 0.006061028726, 0.00999210464, 0.01392318055, 0.02295350893, 0.03198383731, 0.05272798788, 0.07347213844");
          values ("0.001644706914, 0.001645207085, 0.001648072145, 0.001649100444, 0.001650517949, 0.001654703674, 0.001656041645, 0.001657183047, 0.001657861495, 0.001658678178, 0.001659083902", \
                  "0.001643618368, 0.001640115621, 0.001645747154, 0.001648019278, 0.001649400213, 0.001651909845, 0.001653635429, 0.001657678945, 0.001660446529, 0.001663073027, 0.001663450365", \
                  "0.001641979401, 0.001640658659, 0.001646434678, 0.001649025968, 0.001650455073, 0.001652371855, 0.001653417618, 0.001655175286, 0.001656410658, 0.001659200684, 0.001661515138", \
                  "0.001649631616, 0.001649532922, 0.001651875991, 0.001652833678, 0.001653413423, 0.001654393321, 0.001654853554, 0.001655288574, 0.001656280022, 0.001657546578, 0.001658714568", \
                  "0.001664081904, 0.001660225635, 0.001658686741, 0.001657469746, 0.001657056332, 0.001656616103, 0.001656634636, 0.001656078367, 0.001656837659, 0.001657451571, 0.001658060468", \
                  "0.00170631073, 0.001692934663, 0.001679549572, 0.00167233466, 0.001668456356, 0.001664091545, 0.001661969681, 0.001660017041, 0.00165911178, 0.001658427111, 0.00165814338", \
                  "0.001749366949, 0.001726158375, 0.001700944321, 0.001687630652, 0.001680330003, 0.001671966162, 0.001667740061, 0.001663657609, 0.001661617513, 0.001659848247, 0.001659133312", \
                  "0.001809095527, 0.001772146687, 0.001730947278, 0.001709152283, 0.001697153271, 0.001683150738, 0.00167611518, 0.001668863117, 0.001665455614, 0.001662079991, 0.001660622691", \
                  "0.001866546246, 0.001816887944, 0.001760508106, 0.001730430262, 0.001713777592, 0.001694201589, 0.001684498455, 0.001674098826, 0.001669268806, 0.001664389019, 0.001662234275", \
                  "0.001973720705, 0.001901964185, 0.001817899436, 0.001772158189, 0.001746551059, 0.001716145946, 0.00170095984, 0.001684573453, 0.001676931998, 0.001669085116, 0.001665449473", \
                  "0.002107052223, 0.002011479641, 0.001894466496, 0.001828806121, 0.00179145478, 0.001746469848, 0.001723869128, 0.001699253781, 0.001687712472, 0.001675751237, 0.001670369879", \
                  "0.002221293096, 0.002109392285, 0.001965990223, 0.001882871764, 0.001834800949, 0.001776244959, 0.001746539161, 0.001713718846, 0.001698431923, 0.001682420004, 0.001675192717", \
                  "0.002415121596, 0.002276118941, 0.002094693953, 0.001983381734, 0.001916661969, 0.001833596111, 0.001790553211, 0.001742402212, 0.001719601027, 0.001695693657, 0.001684837917");
        }
      }
    }
  }
}
