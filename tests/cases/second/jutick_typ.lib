/* Liberty written by jutick-char from inv.spice at the typical corner, for the second-answer tests */
library (jutick_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_13x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_13x10) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (JU_INV_X1) {
    area : 4.2336;
    cell_footprint : "inv";
    cell_leakage_power : 34.5455;
    leakage_power () {
      when : "!A";
      value : 20.4763;
    }
    leakage_power () {
      when : "A";
      value : 48.6146;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00218919;
      rise_capacitance : 0.00219388;
      rise_capacitance_range (0.00218243, 0.00220788);
      fall_capacitance : 0.00218451;
      fall_capacitance_range (0.00218133, 0.00220403);
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0229582, 0.0370411, 0.0644327, 0.0915766, 0.124962, 0.19524, 0.311386, 0.505808, 0.829809, 1.36979", \
            "0.0299616, 0.0439569, 0.0714071, 0.0986067, 0.132032, 0.20236, 0.318541, 0.512987, 0.837003, 1.37699", \
            "0.0354432, 0.0504017, 0.0778356, 0.105068, 0.138523, 0.208889, 0.325095, 0.519557, 0.843584, 1.38358", \
            "0.0476466, 0.0692998, 0.0981509, 0.125372, 0.158824, 0.229233, 0.345479, 0.539986, 0.864043, 1.40406", \
            "0.0612879, 0.0918515, 0.130848, 0.159327, 0.192756, 0.263215, 0.379459, 0.573975, 0.898056, 1.43809", \
            "0.0707548, 0.108737, 0.157124, 0.191683, 0.226417, 0.296743, 0.413024, 0.607558, 0.931645, 1.47169", \
            "0.0790434, 0.123049, 0.18007, 0.22081, 0.260781, 0.331937, 0.448125, 0.642631, 0.96673, 1.50679", \
            "0.0900433, 0.143423, 0.213425, 0.263844, 0.313223, 0.394038, 0.51038, 0.70483, 1.0289, 1.56894", \
            "0.100494, 0.162815, 0.246104, 0.30669, 0.366162, 0.463259, 0.58598, 0.780462, 1.10445, 1.64445", \
            "0.112204, 0.185893, 0.28586, 0.359631, 0.432315, 0.551294, 0.698096, 0.895326, 1.21925, 1.75915", \
            "0.124091, 0.210572, 0.329537, 0.418493, 0.506987, 0.652612, 0.832288, 1.05601, 1.38017, 1.91992", \
            "0.135985, 0.237783, 0.379483, 0.486665, 0.594489, 0.773513, 0.995597, 1.27167, 1.61821, 2.158", \
            "0.145756, 0.263892, 0.429856, 0.556561, 0.685103, 0.900755, 1.17075, 1.50741, 1.92262, 2.47175" \
          );
        }
        rise_transition (delay_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0158424, 0.0353059, 0.0743029, 0.113309, 0.161413, 0.262835, 0.430575, 0.711437, 1.17954, 1.95972", \
            "0.0182201, 0.0354434, 0.0743286, 0.113308, 0.161431, 0.262848, 0.430575, 0.71144, 1.17954, 1.95972", \
            "0.0219666, 0.0369776, 0.0743788, 0.113359, 0.16145, 0.262859, 0.430586, 0.711445, 1.17955, 1.95972", \
            "0.0341136, 0.0469855, 0.0775348, 0.113823, 0.161562, 0.262919, 0.430596, 0.711452, 1.17956, 1.95972", \
            "0.05102, 0.0681999, 0.0927129, 0.123339, 0.165319, 0.263145, 0.430751, 0.71154, 1.17959, 1.95975", \
            "0.061664, 0.0837081, 0.112218, 0.13759, 0.175123, 0.265864, 0.430612, 0.711533, 1.1796, 1.95976", \
            "0.07208, 0.099087, 0.132378, 0.157089, 0.190976, 0.274116, 0.431432, 0.711512, 1.1796, 1.95973", \
            "0.0888174, 0.12165, 0.163497, 0.193421, 0.22431, 0.297101, 0.440853, 0.711563, 1.17956, 1.95975", \
            "0.106956, 0.146631, 0.196747, 0.232656, 0.268418, 0.334329, 0.463982, 0.716978, 1.17961, 1.95974", \
            "0.131473, 0.179448, 0.241768, 0.285592, 0.328799, 0.400859, 0.513812, 0.743142, 1.18118, 1.95975", \
            "0.162588, 0.22034, 0.295986, 0.350486, 0.403337, 0.4899, 0.601132, 0.803189, 1.2056, 1.95976", \
            "0.204582, 0.273701, 0.36618, 0.433738, 0.499491, 0.606372, 0.739053, 0.921779, 1.27916, 1.97759", \
            "0.255247, 0.336784, 0.447398, 0.529148, 0.609839, 0.740782, 0.901299, 1.10443, 1.41813, 2.0521" \
          );
        }
        cell_fall (delay_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0211621, 0.0327902, 0.0553732, 0.0777693, 0.105325, 0.163349, 0.259255, 0.419804, 0.687364, 1.13328", \
            "0.028342, 0.0400443, 0.0626878, 0.085129, 0.112717, 0.170776, 0.266706, 0.427269, 0.694839, 1.14076", \
            "0.0337828, 0.0467899, 0.0694427, 0.0918992, 0.119504, 0.177576, 0.273525, 0.4341, 0.701678, 1.14761", \
            "0.0463802, 0.0657816, 0.0906267, 0.113078, 0.14066, 0.198778, 0.294746, 0.455342, 0.722933, 1.16887", \
            "0.061247, 0.0886015, 0.123473, 0.14851, 0.176077, 0.234115, 0.33006, 0.490678, 0.758266, 1.20421", \
            "0.0721687, 0.10664, 0.149884, 0.180906, 0.211133, 0.269149, 0.365022, 0.525587, 0.793168, 1.2391", \
            "0.0820059, 0.122193, 0.173519, 0.209824, 0.245419, 0.305736, 0.401551, 0.562066, 0.829634, 1.27556", \
            "0.0963108, 0.145086, 0.208358, 0.25363, 0.297858, 0.3697, 0.466408, 0.626768, 0.894238, 1.34011", \
            "0.110091, 0.167836, 0.243636, 0.298281, 0.351533, 0.438256, 0.545363, 0.705489, 0.972801, 1.41857", \
            "0.127331, 0.196231, 0.287868, 0.354648, 0.420241, 0.526726, 0.657691, 0.825273, 1.09222, 1.53775", \
            "0.146815, 0.228361, 0.338552, 0.419642, 0.499813, 0.630727, 0.791463, 0.990825, 1.25982, 1.70491", \
            "0.1701, 0.266815, 0.399134, 0.4978, 0.596174, 0.758079, 0.957509, 1.20418, 1.50839, 1.95269", \
            "0.194492, 0.307603, 0.464016, 0.581712, 0.699944, 0.896242, 1.13987, 1.44161, 1.8121, 2.27985" \
          );
        }
        fall_transition (delay_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0123988, 0.0275418, 0.0579389, 0.0883421, 0.12585, 0.204913, 0.335674, 0.554624, 0.919542, 1.52774", \
            "0.0150189, 0.0278526, 0.0579744, 0.0883705, 0.125864, 0.204921, 0.335677, 0.554624, 0.919543, 1.52774", \
            "0.0188018, 0.0296987, 0.0580216, 0.0883971, 0.125866, 0.20493, 0.33569, 0.554631, 0.919542, 1.52774", \
            "0.0302756, 0.0396872, 0.0625192, 0.0894849, 0.126044, 0.204947, 0.335739, 0.55466, 0.919563, 1.52775", \
            "0.0454141, 0.0589598, 0.0779331, 0.0999507, 0.131363, 0.205329, 0.335895, 0.554691, 0.919612, 1.52779", \
            "0.0555667, 0.0741944, 0.0980527, 0.115918, 0.142698, 0.210223, 0.335933, 0.554772, 0.919584, 1.52776", \
            "0.0667623, 0.0887069, 0.116182, 0.135621, 0.158972, 0.219722, 0.337983, 0.554687, 0.919627, 1.52779", \
            "0.0832189, 0.110701, 0.145112, 0.169136, 0.193495, 0.244332, 0.350559, 0.555413, 0.919603, 1.52778", \
            "0.100638, 0.134959, 0.176623, 0.205915, 0.234443, 0.28339, 0.376291, 0.565152, 0.919626, 1.52779", \
            "0.125248, 0.167027, 0.219141, 0.255727, 0.290867, 0.348618, 0.429219, 0.596276, 0.925485, 1.52778", \
            "0.156268, 0.207629, 0.27221, 0.317455, 0.361115, 0.431374, 0.519371, 0.661197, 0.957906, 1.52887", \
            "0.198604, 0.260938, 0.341239, 0.398046, 0.452883, 0.540563, 0.647852, 0.78555, 1.04004, 1.56009", \
            "0.249702, 0.324003, 0.421527, 0.491616, 0.559515, 0.668193, 0.799278, 0.962697, 1.18741, 1.64782" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00287447, 0.00297815, 0.00305313, 0.00307041, 0.0030926, 0.00309859, 0.00310745, 0.00312109, 0.00311623, 0.00311853", \
            "0.00282177, 0.00291995, 0.00300525, 0.0030416, 0.00306512, 0.00308851, 0.00310336, 0.00311389, 0.00311983, 0.00312333", \
            "0.00280184, 0.00288515, 0.00297189, 0.00301448, 0.00304352, 0.00307375, 0.00309412, 0.00310789, 0.00311623, 0.00312093", \
            "0.00283471, 0.00283732, 0.00290565, 0.00295892, 0.00298508, 0.00303918, 0.00305872, 0.00308029, 0.00310543, 0.00311493", \
            "0.00293253, 0.00288356, 0.00288788, 0.00291728, 0.00295651, 0.00299946, 0.0030286, 0.00305988, 0.00309102, 0.00309573", \
            "0.00303663, 0.00296543, 0.00292748, 0.00293107, 0.00294703, 0.00297858, 0.00301479, 0.00304788, 0.00307302, 0.00309092", \
            "0.00313954, 0.00305562, 0.00299252, 0.00297571, 0.00296874, 0.00298361, 0.00301131, 0.00304668, 0.00307422, 0.00308732", \
            "0.00341878, 0.00326637, 0.00313999, 0.0030843, 0.00305046, 0.00302909, 0.00303158, 0.00304907, 0.00306941, 0.00308971", \
            "0.00375514, 0.00354417, 0.00335238, 0.00325314, 0.00318485, 0.00311632, 0.00308018, 0.00307186, 0.0030802, 0.0030897", \
            "0.00430819, 0.00401533, 0.00372641, 0.00357256, 0.00345112, 0.00331179, 0.00321024, 0.00314865, 0.00312099, 0.00311369", \
            "0.00512439, 0.0047274, 0.00432135, 0.00408771, 0.00390002, 0.00366397, 0.00346655, 0.00332143, 0.00322777, 0.00317847", \
            "0.00637258, 0.00585499, 0.00528805, 0.00495084, 0.00466968, 0.00429526, 0.00395588, 0.00367421, 0.00346535, 0.00332605", \
            "0.00806385, 0.00741899, 0.00666849, 0.00620385, 0.00580568, 0.00526075, 0.00473921, 0.00427057, 0.00389011, 0.00361162" \
          );
        }
        fall_power (energy_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000363115, -0.000260753, -0.000202025, -0.000181787, -0.000169925, -0.000158879, -0.000151924, -0.000147608, -0.000144959, -0.000143367", \
            "-0.000431723, -0.000324269, -0.000243754, -0.000211963, -0.000192277, -0.000173317, -0.000161029, -0.000153227, -0.000148418, -0.00014549", \
            "-0.000455405, -0.000361508, -0.000273777, -0.000235192, -0.00021017, -0.000185225, -0.000168683, -0.000158002, -0.000151335, -0.000147248", \
            "-0.000444883, -0.000409627, -0.000331593, -0.00028622, -0.000252647, -0.000215719, -0.000189134, -0.00017116, -0.000159593, -0.000152344", \
            "-0.000368652, -0.00038132, -0.000356964, -0.000321154, -0.000288989, -0.000247264, -0.000212909, -0.000187487, -0.000170207, -0.000159027", \
            "-0.00025509, -0.000318043, -0.000331695, -0.000318867, -0.000296651, -0.000260848, -0.000226203, -0.000197915, -0.000177482, -0.000163783", \
            "-0.000147502, -0.000230486, -0.000279718, -0.000289875, -0.000282878, -0.000259713, -0.000230499, -0.000203209, -0.000181924, -0.000166998", \
            "0.000117566, -3.34096e-05, -0.000150428, -0.000194888, -0.000218585, -0.000227091, -0.000217247, -0.000199456, -0.000181825, -0.000167898", \
            "0.000451778, 0.000239348, 5.16121e-05, -3.6498e-05, -9.47286e-05, -0.000148199, -0.00017178, -0.000175195, -0.000169278, -0.000161376", \
            "0.00100336, 0.000700703, 0.00041435, 0.000264658, 0.000153409, 2.98755e-05, -5.47772e-05, -0.000103442, -0.000126807, -0.000136493", \
            "0.00181266, 0.00140743, 0.000993481, 0.000763315, 0.000581525, 0.000359735, 0.000181805, 5.46359e-05, -2.61659e-05, -7.41166e-05", \
            "0.00306091, 0.0025299, 0.00194719, 0.00160572, 0.00132521, 0.000962276, 0.000642364, 0.000383872, 0.00019627, 7.02596e-05", \
            "0.00475271, 0.00409077, 0.00331635, 0.00283965, 0.00243633, 0.00189497, 0.0013891, 0.000947386, 0.000597274, 0.000341973" \
          );
        }
      }
    }
  }
  cell (JU_DLY_TDC_X1) {
    area : 5.6448;
    cell_footprint : "dly_tdc";
    cell_leakage_power : 56.4802;
    leakage_power () {
      when : "!A";
      value : 60.8688;
    }
    leakage_power () {
      when : "A";
      value : 52.0917;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00171062;
      rise_capacitance : 0.00171454;
      rise_capacitance_range (0.00170753, 0.00172543);
      fall_capacitance : 0.00170671;
      fall_capacitance_range (0.00170656, 0.00172101);
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0545513, 0.0698453, 0.0977123, 0.12498, 0.158422, 0.22874, 0.344901, 0.539328, 0.863331, 1.40331", \
            "0.0616534, 0.0768684, 0.104734, 0.132032, 0.165506, 0.23585, 0.352028, 0.546464, 0.870471, 1.41045", \
            "0.0683697, 0.0834586, 0.111332, 0.138653, 0.172144, 0.242523, 0.358719, 0.553166, 0.87718, 1.41717", \
            "0.0879504, 0.103224, 0.130922, 0.158239, 0.191736, 0.262165, 0.378393, 0.572871, 0.896903, 1.4369", \
            "0.113439, 0.130099, 0.157696, 0.185058, 0.218437, 0.288718, 0.404942, 0.599418, 0.923474, 1.46347", \
            "0.132706, 0.150414, 0.178307, 0.205455, 0.238861, 0.309208, 0.42534, 0.619754, 0.94379, 1.48378", \
            "0.149192, 0.167872, 0.196317, 0.223632, 0.256962, 0.327259, 0.443317, 0.637747, 0.961732, 1.50172", \
            "0.173648, 0.193921, 0.223496, 0.25058, 0.283869, 0.354152, 0.470238, 0.664475, 0.988405, 1.52834", \
            "0.19822, 0.220247, 0.250786, 0.277961, 0.311194, 0.381321, 0.497425, 0.691659, 1.01544, 1.5553", \
            "0.227713, 0.252524, 0.285488, 0.313069, 0.346164, 0.416004, 0.531936, 0.72627, 1.0499, 1.5896", \
            "0.261417, 0.289314, 0.325376, 0.353925, 0.387206, 0.456777, 0.57249, 0.766595, 1.0904, 1.62987", \
            "0.300958, 0.332991, 0.373451, 0.40394, 0.437895, 0.50753, 0.623094, 0.816962, 1.14053, 1.68011", \
            "0.343004, 0.378812, 0.424625, 0.458144, 0.493651, 0.563957, 0.679696, 0.873715, 1.1971, 1.73655" \
          );
        }
        rise_transition (delay_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019056, 0.0374132, 0.0758169, 0.114688, 0.162753, 0.26414, 0.431856, 0.712707, 1.18081, 1.96098", \
            "0.0192847, 0.0374821, 0.0758203, 0.114709, 0.162765, 0.264147, 0.43186, 0.712707, 1.18081, 1.96098", \
            "0.0194749, 0.03755, 0.0758716, 0.114736, 0.162782, 0.264157, 0.431864, 0.712714, 1.18081, 1.96098", \
            "0.0214402, 0.0385229, 0.0760968, 0.114824, 0.162892, 0.264229, 0.431894, 0.712731, 1.18082, 1.96098", \
            "0.0293089, 0.0424275, 0.0780521, 0.115177, 0.163074, 0.264405, 0.432014, 0.71273, 1.18087, 1.96102", \
            "0.0334241, 0.046465, 0.0784738, 0.11663, 0.163762, 0.264456, 0.432047, 0.712818, 1.18084, 1.96101", \
            "0.0358545, 0.048556, 0.0808449, 0.117149, 0.164385, 0.265041, 0.432198, 0.712735, 1.18087, 1.96101", \
            "0.0402978, 0.0527091, 0.0838961, 0.118602, 0.165323, 0.265644, 0.432727, 0.713038, 1.18083, 1.96101", \
            "0.0444236, 0.0587239, 0.0866496, 0.121568, 0.166825, 0.266408, 0.433226, 0.71349, 1.18097, 1.96102", \
            "0.0517583, 0.0654556, 0.0924847, 0.124748, 0.168988, 0.267651, 0.434181, 0.714182, 1.18149, 1.96105", \
            "0.0611862, 0.0760312, 0.100819, 0.131295, 0.173378, 0.269649, 0.435261, 0.715145, 1.18214, 1.96156", \
            "0.0719277, 0.088244, 0.113324, 0.141135, 0.180499, 0.273748, 0.437377, 0.716521, 1.18321, 1.96225", \
            "0.0838968, 0.102857, 0.129365, 0.155029, 0.191513, 0.28054, 0.441616, 0.719071, 1.1849, 1.96318" \
          );
        }
        cell_fall (delay_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0601555, 0.0744236, 0.0983192, 0.12106, 0.148786, 0.206954, 0.302945, 0.463546, 0.731135, 1.17707", \
            "0.0670371, 0.0812549, 0.105162, 0.127921, 0.15566, 0.21384, 0.309841, 0.470445, 0.738039, 1.18398", \
            "0.0735428, 0.0877247, 0.111644, 0.134422, 0.162175, 0.220372, 0.316378, 0.476991, 0.744588, 1.19053", \
            "0.0931404, 0.10744, 0.131411, 0.154204, 0.181949, 0.240224, 0.33623, 0.496858, 0.764465, 1.21041", \
            "0.119644, 0.134719, 0.159041, 0.181958, 0.209598, 0.267771, 0.363787, 0.524402, 0.792002, 1.23795", \
            "0.13799, 0.154622, 0.179855, 0.202884, 0.230782, 0.288869, 0.384781, 0.54535, 0.812922, 1.25884", \
            "0.154828, 0.171982, 0.197868, 0.221019, 0.248929, 0.307206, 0.402996, 0.563491, 0.831037, 1.27694", \
            "0.178593, 0.197331, 0.224132, 0.2475, 0.275334, 0.33369, 0.429827, 0.590106, 0.8575, 1.30332", \
            "0.20126, 0.221917, 0.25003, 0.273789, 0.301774, 0.359929, 0.455997, 0.616597, 0.883781, 1.3295", \
            "0.228854, 0.251862, 0.282238, 0.306646, 0.334753, 0.392804, 0.488647, 0.649275, 0.916617, 1.36209", \
            "0.259617, 0.285211, 0.318379, 0.343918, 0.372529, 0.430617, 0.526215, 0.686554, 0.954097, 1.39955", \
            "0.294533, 0.323593, 0.360536, 0.388203, 0.417911, 0.476515, 0.572037, 0.732148, 0.999375, 1.4452", \
            "0.330088, 0.362887, 0.404431, 0.434677, 0.466246, 0.526175, 0.62216, 0.782475, 1.04954, 1.495" \
          );
        }
        fall_transition (delay_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0189366, 0.0332301, 0.0624201, 0.092284, 0.129499, 0.20838, 0.33908, 0.558001, 0.922901, 1.53109", \
            "0.0190947, 0.0333348, 0.0624639, 0.0923009, 0.129511, 0.208389, 0.339087, 0.558006, 0.922903, 1.53109", \
            "0.0192087, 0.0333509, 0.062484, 0.0923325, 0.129514, 0.208396, 0.339095, 0.558007, 0.922902, 1.53109", \
            "0.0209725, 0.0344922, 0.0629967, 0.0924173, 0.129673, 0.208399, 0.339149, 0.558034, 0.922923, 1.53109", \
            "0.0283158, 0.0373781, 0.0649275, 0.0932519, 0.130367, 0.208708, 0.339308, 0.558067, 0.922944, 1.53114", \
            "0.0313013, 0.04262, 0.0669626, 0.0953633, 0.13132, 0.209169, 0.339341, 0.558138, 0.922924, 1.5311", \
            "0.0334806, 0.0450321, 0.0695009, 0.0965321, 0.132576, 0.209852, 0.339728, 0.558117, 0.922984, 1.53114", \
            "0.0371896, 0.0499193, 0.0730576, 0.0989314, 0.134598, 0.21127, 0.340678, 0.558712, 0.922943, 1.5311", \
            "0.0441343, 0.0552174, 0.0774207, 0.102753, 0.136147, 0.212366, 0.341627, 0.559456, 0.923464, 1.53113", \
            "0.0507018, 0.0612985, 0.082733, 0.106922, 0.140062, 0.214444, 0.342957, 0.560616, 0.924336, 1.5315", \
            "0.0601239, 0.0713739, 0.0920844, 0.114123, 0.145188, 0.217483, 0.344462, 0.561945, 0.925445, 1.53242", \
            "0.0702774, 0.0842257, 0.103929, 0.124726, 0.153763, 0.222713, 0.347553, 0.563637, 0.927041, 1.53357", \
            "0.0833402, 0.0984888, 0.118815, 0.138363, 0.165574, 0.23151, 0.353039, 0.566991, 0.928984, 1.53513" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00263156, 0.00276863, 0.00285605, 0.00288352, 0.00289755, 0.00290844, 0.00291391, 0.00291696, 0.00291802, 0.0029178", \
            "0.00256154, 0.0026831, 0.00277373, 0.00280732, 0.00282603, 0.00284196, 0.00285019, 0.00285455, 0.00285682, 0.0028578", \
            "0.00251306, 0.00262205, 0.00271421, 0.00275248, 0.00277587, 0.00279648, 0.00280843, 0.00281495, 0.00281962, 0.0028218", \
            "0.00240165, 0.0025275, 0.00262637, 0.0026746, 0.00270746, 0.00274115, 0.00276319, 0.00277655, 0.00278482, 0.0027882", \
            "0.00247826, 0.00255046, 0.00265048, 0.00270339, 0.00274178, 0.00278459, 0.00281538, 0.00283654, 0.00284961, 0.00281579", \
            "0.00252581, 0.00257428, 0.00261915, 0.00266354, 0.00269953, 0.00274534, 0.00277985, 0.00280413, 0.0028196, 0.00283018", \
            "0.00257748, 0.00262103, 0.00269739, 0.00274046, 0.00278016, 0.00282921, 0.00286901, 0.00289893, 0.002918, 0.00293098", \
            "0.00271388, 0.00275047, 0.00279649, 0.00283608, 0.00287075, 0.00291812, 0.00296007, 0.00299251, 0.00301638, 0.00303176", \
            "0.00291376, 0.00293953, 0.00297372, 0.00300935, 0.00304329, 0.00309103, 0.00313562, 0.0031725, 0.00319997, 0.00321895", \
            "0.00327533, 0.00326151, 0.00328306, 0.00331101, 0.00334039, 0.00338524, 0.00342996, 0.00347008, 0.00349995, 0.00352373", \
            "0.00381048, 0.00376081, 0.00375906, 0.00377693, 0.00379984, 0.00383917, 0.00388244, 0.00392364, 0.00395831, 0.00398329", \
            "0.00464547, 0.00454242, 0.00451274, 0.00451789, 0.00453251, 0.00456416, 0.00460372, 0.0046448, 0.00468187, 0.00471045", \
            "0.00580256, 0.00562648, 0.00555907, 0.00554874, 0.00555269, 0.00557318, 0.00560589, 0.00564433, 0.0056826, 0.00571358" \
          );
        }
        fall_power (energy_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00499723, 0.00513803, 0.00522259, 0.00524392, 0.00526088, 0.00526836, 0.00527482, 0.00528235, 0.00528072, 0.00528202", \
            "0.00493421, 0.00506451, 0.00514983, 0.00517898, 0.00519497, 0.00520913, 0.00521763, 0.00522219, 0.00522503, 0.00522662", \
            "0.00488912, 0.00501241, 0.00510151, 0.00513504, 0.00515489, 0.00517274, 0.00518345, 0.00518983, 0.00519361, 0.00519594", \
            "0.00480956, 0.00491994, 0.00501951, 0.00506729, 0.0050917, 0.00512406, 0.00513792, 0.00514942, 0.0051602, 0.00516449", \
            "0.00485185, 0.00494756, 0.00504594, 0.00509729, 0.0051378, 0.00517616, 0.00519866, 0.00521606, 0.00523099, 0.00523374", \
            "0.00494933, 0.00497381, 0.00503572, 0.00508753, 0.00512456, 0.0051657, 0.00519577, 0.00521644, 0.00522971, 0.00523804", \
            "0.00494716, 0.00504283, 0.00511018, 0.00515676, 0.00519543, 0.00524201, 0.00527727, 0.00530404, 0.00532032, 0.0053284", \
            "0.0051408, 0.00517466, 0.00522437, 0.00526877, 0.00530479, 0.00535094, 0.00538905, 0.00541706, 0.00543605, 0.00544832", \
            "0.00532908, 0.00535281, 0.00539831, 0.00543868, 0.00547869, 0.00552417, 0.00556577, 0.00559814, 0.00562153, 0.00563524", \
            "0.0056922, 0.00566834, 0.00570607, 0.00574127, 0.00577258, 0.00581996, 0.00586375, 0.00589961, 0.00592539, 0.00594308", \
            "0.00625012, 0.00616506, 0.00617558, 0.00620081, 0.00622869, 0.00627268, 0.00631677, 0.00635551, 0.00638431, 0.0064056", \
            "0.00707117, 0.00695408, 0.00692511, 0.00693536, 0.00695557, 0.00699144, 0.00703468, 0.00707484, 0.0071073, 0.00713086", \
            "0.00824242, 0.00803351, 0.00796344, 0.00795777, 0.00796695, 0.00799426, 0.00803163, 0.00807069, 0.00810503, 0.00813147" \
          );
        }
      }
    }
  }
  cell (JU_TAP) {
    area : 4.2336;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (JU_FILL1) {
    area : 1.4112;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
