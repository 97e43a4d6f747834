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
      capacitance : 0.00219272;
      rise_capacitance : 0.00219395;
      rise_capacitance_range (0.00219146, 0.00219434);
      fall_capacitance : 0.00219148;
      fall_capacitance_range (0.00218436, 0.00219469);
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
            "0.0229673, 0.0370523, 0.0644324, 0.0915766, 0.124962, 0.19524, 0.311386, 0.505808, 0.829809, 1.36979", \
            "0.0299754, 0.0439654, 0.071431, 0.0986278, 0.132047, 0.20236, 0.318541, 0.512987, 0.837003, 1.37699", \
            "0.0354939, 0.050429, 0.0778882, 0.105114, 0.138568, 0.208904, 0.325095, 0.519557, 0.843584, 1.38358", \
            "0.0478986, 0.0694341, 0.0981886, 0.12542, 0.158903, 0.229314, 0.345542, 0.539986, 0.864043, 1.40406", \
            "0.0616349, 0.0922808, 0.131071, 0.159437, 0.192909, 0.263333, 0.379612, 0.574109, 0.898054, 1.43809", \
            "0.0713358, 0.109135, 0.157363, 0.19186, 0.226429, 0.296846, 0.413122, 0.607651, 0.931664, 1.47169", \
            "0.0793481, 0.123412, 0.180267, 0.220958, 0.260872, 0.331926, 0.448191, 0.642715, 0.96674, 1.50679", \
            "0.0904373, 0.143671, 0.213623, 0.263994, 0.313339, 0.394061, 0.510386, 0.704867, 1.02889, 1.56894", \
            "0.10072, 0.163048, 0.246305, 0.306856, 0.366295, 0.463336, 0.585992, 0.780483, 1.10448, 1.64445", \
            "0.112443, 0.186066, 0.285999, 0.359673, 0.432427, 0.551377, 0.69812, 0.895326, 1.21926, 1.75915", \
            "0.124255, 0.21072, 0.329662, 0.418535, 0.507085, 0.652672, 0.832326, 1.05601, 1.38017, 1.91992", \
            "0.136098, 0.237899, 0.379584, 0.486723, 0.594549, 0.773555, 0.995636, 1.27168, 1.6182, 2.158", \
            "0.145829, 0.263946, 0.429934, 0.55661, 0.685151, 0.900768, 1.17079, 1.50743, 1.92261, 2.47175" \
          );
        }
        rise_transition (delay_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0157992, 0.035295, 0.0743005, 0.113309, 0.161413, 0.262835, 0.430575, 0.711437, 1.17954, 1.95972", \
            "0.0180461, 0.0353432, 0.0742993, 0.113305, 0.161419, 0.262848, 0.430575, 0.71144, 1.17954, 1.95972", \
            "0.021649, 0.0367683, 0.0742998, 0.113311, 0.161417, 0.262848, 0.430586, 0.711445, 1.17955, 1.95972", \
            "0.0328697, 0.0461936, 0.0772127, 0.11359, 0.161426, 0.262854, 0.430594, 0.711452, 1.17956, 1.95972", \
            "0.0474762, 0.0656441, 0.0917081, 0.122134, 0.16455, 0.26285, 0.430598, 0.711471, 1.1796, 1.95975", \
            "0.0593775, 0.0819828, 0.111095, 0.13706, 0.174774, 0.265457, 0.430597, 0.71147, 1.17956, 1.95976", \
            "0.0702913, 0.0971129, 0.13094, 0.156345, 0.189973, 0.273599, 0.43108, 0.711442, 1.1796, 1.95973", \
            "0.0873229, 0.120642, 0.162394, 0.192553, 0.223496, 0.296634, 0.440562, 0.71148, 1.1796, 1.95975", \
            "0.105628, 0.145571, 0.196111, 0.232028, 0.267774, 0.333795, 0.463614, 0.716863, 1.17957, 1.95974", \
            "0.130477, 0.178756, 0.240992, 0.285113, 0.32828, 0.400324, 0.513491, 0.743101, 1.18116, 1.95975", \
            "0.161787, 0.219628, 0.295634, 0.350082, 0.403012, 0.489584, 0.600912, 0.803167, 1.20556, 1.95976", \
            "0.20386, 0.273155, 0.365893, 0.433394, 0.499339, 0.606146, 0.738804, 0.92163, 1.2792, 1.97759", \
            "0.25492, 0.33633, 0.44713, 0.528892, 0.609595, 0.740666, 0.901159, 1.10437, 1.41813, 2.0521" \
          );
        }
        cell_fall (delay_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0211682, 0.0328014, 0.0553755, 0.0777693, 0.105325, 0.163349, 0.259255, 0.419804, 0.687364, 1.13328", \
            "0.0283755, 0.040061, 0.0627197, 0.0851541, 0.112733, 0.170776, 0.266706, 0.427269, 0.694839, 1.14076", \
            "0.0338369, 0.0468133, 0.0694779, 0.0919398, 0.119542, 0.177596, 0.273525, 0.4341, 0.701678, 1.14761", \
            "0.0466951, 0.0659237, 0.0906797, 0.113134, 0.140762, 0.198867, 0.294809, 0.455342, 0.722933, 1.16887", \
            "0.0617218, 0.0892648, 0.123894, 0.148655, 0.176217, 0.234295, 0.330259, 0.490819, 0.758274, 1.20421", \
            "0.0729021, 0.107089, 0.150292, 0.181049, 0.211232, 0.26921, 0.365131, 0.52569, 0.793186, 1.2391", \
            "0.0825321, 0.122629, 0.17373, 0.210095, 0.245661, 0.305806, 0.401635, 0.562147, 0.829647, 1.27556", \
            "0.0965477, 0.14543, 0.208661, 0.25384, 0.297939, 0.369856, 0.466441, 0.626812, 0.894234, 1.34011", \
            "0.110418, 0.168134, 0.243872, 0.298401, 0.351679, 0.438336, 0.54539, 0.705528, 0.972806, 1.41857", \
            "0.127593, 0.196398, 0.288054, 0.354794, 0.42029, 0.526838, 0.657737, 0.825276, 1.09222, 1.53775", \
            "0.147026, 0.228545, 0.338611, 0.419714, 0.499881, 0.630822, 0.791533, 0.990862, 1.25983, 1.70491", \
            "0.170106, 0.2669, 0.39925, 0.497901, 0.596258, 0.758156, 0.957571, 1.20421, 1.5084, 1.95269", \
            "0.194589, 0.307703, 0.464076, 0.581745, 0.699968, 0.89629, 1.13989, 1.44162, 1.81212, 2.27985" \
          );
        }
        fall_transition (delay_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0123372, 0.0275338, 0.0579412, 0.0883421, 0.12585, 0.204913, 0.335674, 0.554624, 0.919542, 1.52774", \
            "0.0148159, 0.0277622, 0.0579377, 0.0883527, 0.125855, 0.204921, 0.335677, 0.554624, 0.919543, 1.52774", \
            "0.0184813, 0.0294235, 0.0579416, 0.0883536, 0.125862, 0.204924, 0.33569, 0.554631, 0.919542, 1.52774", \
            "0.0286872, 0.0392648, 0.0617558, 0.0891587, 0.125857, 0.204933, 0.3357, 0.55466, 0.919563, 1.52775", \
            "0.0425111, 0.0573705, 0.0770911, 0.0989956, 0.13056, 0.205052, 0.335695, 0.554672, 0.919615, 1.52779", \
            "0.053987, 0.0726771, 0.0961402, 0.114765, 0.141923, 0.209534, 0.335688, 0.554656, 0.919597, 1.52776", \
            "0.0646437, 0.0870208, 0.114542, 0.13464, 0.158036, 0.219128, 0.337659, 0.554672, 0.919607, 1.52779", \
            "0.0814407, 0.109604, 0.143951, 0.168313, 0.192696, 0.244041, 0.350216, 0.555264, 0.919625, 1.52778", \
            "0.0996247, 0.133854, 0.175825, 0.205138, 0.233931, 0.283032, 0.37598, 0.564955, 0.919586, 1.52779", \
            "0.124435, 0.166491, 0.218785, 0.255151, 0.290322, 0.348182, 0.428928, 0.596073, 0.925419, 1.52778", \
            "0.155796, 0.207036, 0.271809, 0.317151, 0.360712, 0.431062, 0.519216, 0.661096, 0.957887, 1.52887", \
            "0.197991, 0.260466, 0.340827, 0.397777, 0.452629, 0.540342, 0.647655, 0.785388, 1.0401, 1.56009", \
            "0.249194, 0.323775, 0.421366, 0.491367, 0.559291, 0.667991, 0.79919, 0.962565, 1.18742, 1.64782" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00287859, 0.00298026, 0.00305253, 0.00307041, 0.0030926, 0.00309859, 0.00310745, 0.00312109, 0.00311623, 0.00311853", \
            "0.00282676, 0.00292057, 0.00300477, 0.00304124, 0.00306464, 0.00308851, 0.00310336, 0.00311389, 0.00311983, 0.00312333", \
            "0.00280934, 0.00288577, 0.00297213, 0.00301424, 0.0030434, 0.00307327, 0.00309412, 0.00310789, 0.00311623, 0.00312093", \
            "0.0028202, 0.00285084, 0.00291369, 0.00295856, 0.00299144, 0.00303186, 0.00305884, 0.00308029, 0.00310543, 0.00311493", \
            "0.00290558, 0.0028847, 0.00290012, 0.00292568, 0.00295579, 0.0029985, 0.00303388, 0.00306228, 0.00309102, 0.00309573", \
            "0.0030186, 0.00295858, 0.00293288, 0.00293719, 0.00295171, 0.00298314, 0.00301863, 0.00305028, 0.00307302, 0.00309092", \
            "0.00315277, 0.0030569, 0.00299252, 0.00297547, 0.0029727, 0.00298709, 0.00301407, 0.00304548, 0.00307302, 0.00308732", \
            "0.00341422, 0.00326188, 0.00313639, 0.00308178, 0.0030495, 0.00302837, 0.0030311, 0.00304787, 0.00307061, 0.00308971", \
            "0.00375717, 0.00354345, 0.00335046, 0.00325374, 0.00318569, 0.00311764, 0.0030815, 0.00307186, 0.0030814, 0.0030897", \
            "0.00430986, 0.00401381, 0.00372677, 0.00357136, 0.0034516, 0.00331251, 0.00321072, 0.00314985, 0.00312099, 0.00311369", \
            "0.00512272, 0.00472728, 0.00432051, 0.00408783, 0.00390026, 0.00366421, 0.00346691, 0.00332143, 0.00322777, 0.00317847", \
            "0.00637167, 0.005855, 0.00528817, 0.00495096, 0.00466896, 0.00429538, 0.003956, 0.00367421, 0.00346535, 0.00332605", \
            "0.00806382, 0.00741909, 0.00666873, 0.00620409, 0.0058058, 0.00526087, 0.00473885, 0.00427057, 0.00389011, 0.00361162" \
          );
        }
        fall_power (energy_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000362284, -0.000260229, -0.000202018, -0.000181787, -0.000169925, -0.000158879, -0.000151924, -0.000147608, -0.000144959, -0.000143367", \
            "-0.000428279, -0.000323817, -0.000243639, -0.000211608, -0.000192044, -0.000173317, -0.000161029, -0.000153227, -0.000148418, -0.00014549", \
            "-0.000453531, -0.000360644, -0.00027371, -0.000235171, -0.000210362, -0.000185068, -0.000168683, -0.000158002, -0.000151335, -0.000147248", \
            "-0.000456768, -0.000408713, -0.000332019, -0.000286719, -0.000253107, -0.000216039, -0.000188344, -0.00017116, -0.000159593, -0.000152344", \
            "-0.000381762, -0.000390235, -0.000357318, -0.000322815, -0.000290727, -0.000248517, -0.000213693, -0.000187895, -0.000170225, -0.000159027", \
            "-0.000274316, -0.000325404, -0.000335218, -0.000320066, -0.000298239, -0.000262143, -0.000227057, -0.000198382, -0.000177511, -0.000163783", \
            "-0.000144334, -0.00023384, -0.000284307, -0.000290997, -0.000283934, -0.000260769, -0.000231287, -0.000203308, -0.000181966, -0.000166998", \
            "0.000112132, -3.76558e-05, -0.000152928, -0.000197562, -0.000219678, -0.000228068, -0.00021798, -0.000199849, -0.000181876, -0.000167898", \
            "0.000451608, 0.000236496, 4.98929e-05, -3.81297e-05, -9.63481e-05, -0.000149093, -0.000172442, -0.000175287, -0.000169296, -0.000161376", \
            "0.00100142, 0.000699107, 0.000412955, 0.000263413, 0.000152243, 2.89316e-05, -5.53179e-05, -0.000103794, -0.000126852, -0.000136493", \
            "0.00181221, 0.00140625, 0.000992436, 0.000762342, 0.000580628, 0.000358945, 0.000181273, 5.43383e-05, -2.62026e-05, -7.41166e-05", \
            "0.00306012, 0.00252903, 0.00194643, 0.00160501, 0.00132452, 0.000961675, 0.000641884, 0.000383605, 0.00019624, 7.02596e-05", \
            "0.00475234, 0.00409023, 0.00331583, 0.00283912, 0.00243581, 0.0018945, 0.00138872, 0.000947144, 0.000597249, 0.000341973" \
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
      capacitance : 0.00171455;
      rise_capacitance : 0.00171556;
      rise_capacitance_range (0.00170754, 0.00172085);
      fall_capacitance : 0.00171355;
      fall_capacitance_range (0.00170656, 0.00171808);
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
            "0.0545508, 0.0698523, 0.097714, 0.12498, 0.158422, 0.22874, 0.344901, 0.539328, 0.863331, 1.40331", \
            "0.0616303, 0.0768586, 0.104742, 0.132039, 0.165508, 0.23585, 0.352028, 0.546464, 0.870471, 1.41045", \
            "0.0682297, 0.0834084, 0.111306, 0.138635, 0.172135, 0.242518, 0.358719, 0.553166, 0.87718, 1.41717", \
            "0.0879259, 0.103042, 0.130899, 0.158257, 0.191792, 0.26223, 0.378494, 0.572871, 0.896903, 1.4369", \
            "0.113327, 0.129246, 0.157225, 0.184479, 0.217975, 0.288407, 0.404697, 0.599259, 0.923309, 1.46347", \
            "0.132715, 0.149543, 0.17765, 0.205025, 0.238501, 0.308824, 0.425065, 0.619606, 0.943786, 1.48378", \
            "0.149544, 0.167426, 0.195759, 0.223051, 0.25659, 0.326941, 0.443076, 0.637563, 0.961715, 1.50172", \
            "0.174043, 0.193819, 0.222842, 0.250048, 0.283454, 0.35385, 0.469984, 0.664331, 0.988375, 1.52834", \
            "0.198206, 0.220124, 0.250333, 0.277551, 0.310823, 0.381029, 0.497235, 0.691512, 1.01542, 1.5553", \
            "0.227988, 0.252744, 0.285137, 0.312641, 0.345796, 0.415752, 0.531727, 0.726142, 1.04988, 1.5896", \
            "0.261533, 0.289573, 0.325248, 0.353632, 0.386857, 0.456588, 0.572314, 0.766477, 1.09039, 1.62987", \
            "0.301193, 0.333088, 0.373426, 0.403771, 0.437603, 0.507338, 0.62293, 0.816855, 1.14052, 1.68011", \
            "0.343045, 0.378883, 0.42468, 0.458084, 0.493462, 0.56377, 0.679586, 0.873626, 1.19709, 1.73655" \
          );
        }
        rise_transition (delay_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0190084, 0.0374103, 0.0758173, 0.114688, 0.162753, 0.26414, 0.431856, 0.712707, 1.18081, 1.96098", \
            "0.0190336, 0.0374283, 0.0758227, 0.114694, 0.162751, 0.264147, 0.43186, 0.712707, 1.18081, 1.96098", \
            "0.0190755, 0.0374468, 0.0758249, 0.114694, 0.162759, 0.264149, 0.431864, 0.712714, 1.18081, 1.96098", \
            "0.0200407, 0.0377274, 0.0758665, 0.114707, 0.162763, 0.264152, 0.431875, 0.712731, 1.18082, 1.96098", \
            "0.0237118, 0.0399415, 0.0766576, 0.115038, 0.162839, 0.264156, 0.431867, 0.71275, 1.18084, 1.96102", \
            "0.0272028, 0.0422548, 0.0779093, 0.115785, 0.163372, 0.264362, 0.43188, 0.712736, 1.18086, 1.96101", \
            "0.0306208, 0.0448648, 0.0791474, 0.116662, 0.16395, 0.264756, 0.432045, 0.712746, 1.18084, 1.96101", \
            "0.0360846, 0.0495889, 0.0816436, 0.118085, 0.164996, 0.265469, 0.432584, 0.712925, 1.18086, 1.96101", \
            "0.04188, 0.0552263, 0.0850852, 0.120117, 0.166186, 0.266294, 0.433211, 0.713424, 1.18097, 1.96102", \
            "0.0494366, 0.0632562, 0.0907973, 0.123789, 0.168411, 0.267361, 0.434134, 0.714081, 1.1815, 1.96105", \
            "0.0584816, 0.0733951, 0.0992723, 0.129819, 0.172356, 0.269293, 0.435192, 0.71505, 1.18214, 1.96156", \
            "0.0699307, 0.0865524, 0.111954, 0.139823, 0.179597, 0.273237, 0.437342, 0.716451, 1.18317, 1.96225", \
            "0.083005, 0.101591, 0.128, 0.15388, 0.190681, 0.280132, 0.441381, 0.719055, 1.18485, 1.96318" \
          );
        }
        cell_fall (delay_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0601661, 0.0744348, 0.098319, 0.12106, 0.148786, 0.206954, 0.302945, 0.463546, 0.731135, 1.17707", \
            "0.0670441, 0.0812743, 0.105189, 0.127944, 0.155674, 0.21384, 0.309841, 0.470445, 0.738039, 1.18398", \
            "0.0735043, 0.0877088, 0.111651, 0.13443, 0.162185, 0.220371, 0.316378, 0.476991, 0.744588, 1.19053", \
            "0.0931771, 0.107394, 0.131396, 0.154224, 0.18202, 0.240261, 0.336305, 0.496858, 0.764465, 1.21041", \
            "0.11896, 0.134159, 0.158665, 0.181492, 0.209262, 0.267499, 0.363564, 0.524261, 0.792004, 1.23795", \
            "0.13826, 0.154369, 0.179365, 0.202507, 0.230412, 0.288535, 0.384521, 0.54517, 0.812895, 1.25884", \
            "0.154794, 0.171868, 0.197357, 0.220546, 0.248543, 0.306929, 0.402788, 0.563346, 0.831011, 1.27694", \
            "0.178498, 0.197224, 0.223704, 0.247057, 0.27501, 0.333421, 0.429606, 0.589958, 0.85747, 1.30332", \
            "0.201449, 0.222008, 0.24981, 0.273465, 0.301432, 0.359679, 0.455833, 0.616458, 0.883769, 1.3295", \
            "0.229172, 0.252157, 0.282058, 0.30635, 0.334461, 0.39256, 0.488457, 0.649148, 0.916606, 1.36209", \
            "0.259655, 0.285474, 0.318292, 0.343736, 0.372291, 0.430395, 0.526048, 0.686442, 0.95408, 1.39955", \
            "0.294645, 0.323839, 0.360684, 0.388124, 0.417732, 0.476316, 0.571912, 0.732069, 0.99935, 1.4452", \
            "0.330258, 0.362967, 0.404528, 0.434728, 0.466152, 0.526009, 0.622047, 0.782402, 1.04953, 1.495" \
          );
        }
        fall_transition (delay_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0188936, 0.0332021, 0.0624222, 0.092284, 0.129499, 0.20838, 0.33908, 0.558001, 0.922901, 1.53109", \
            "0.0189234, 0.0332307, 0.0624275, 0.0922909, 0.129511, 0.208389, 0.339087, 0.558006, 0.922903, 1.53109", \
            "0.018958, 0.0332588, 0.0624355, 0.0922963, 0.129509, 0.208394, 0.339095, 0.558007, 0.922902, 1.53109", \
            "0.019604, 0.0335602, 0.0625335, 0.0923294, 0.129514, 0.2084, 0.339112, 0.558034, 0.922923, 1.53109", \
            "0.0233623, 0.0363239, 0.0638889, 0.0930242, 0.129776, 0.208426, 0.339113, 0.558051, 0.92295, 1.53114", \
            "0.0267591, 0.0390392, 0.0659351, 0.0944791, 0.130813, 0.208884, 0.339123, 0.55802, 0.922936, 1.5311", \
            "0.0300975, 0.0418637, 0.0677009, 0.0959591, 0.131959, 0.209628, 0.339583, 0.558041, 0.922979, 1.53114", \
            "0.0354513, 0.0467356, 0.0710026, 0.0981682, 0.133676, 0.210928, 0.340498, 0.558614, 0.922982, 1.5311", \
            "0.0411382, 0.052309, 0.0751109, 0.101069, 0.135621, 0.212182, 0.341537, 0.55942, 0.923474, 1.53113", \
            "0.0486003, 0.0600606, 0.0814005, 0.105748, 0.138882, 0.21392, 0.342784, 0.560529, 0.924334, 1.5315", \
            "0.05756, 0.0697798, 0.0901336, 0.112707, 0.144036, 0.216841, 0.344296, 0.561868, 0.925429, 1.53242", \
            "0.0689635, 0.0824166, 0.102591, 0.123449, 0.152582, 0.222241, 0.347309, 0.563534, 0.927045, 1.53357", \
            "0.0820531, 0.0969765, 0.11795, 0.137696, 0.164733, 0.23081, 0.352765, 0.566853, 0.929, 1.53513" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00263209, 0.00276944, 0.00285617, 0.00288352, 0.00289755, 0.00290844, 0.00291391, 0.00291696, 0.00291802, 0.0029178", \
            "0.00256127, 0.00268462, 0.00277601, 0.0028096, 0.00282771, 0.00284196, 0.00285019, 0.00285455, 0.00285682, 0.0028578", \
            "0.00251178, 0.00262672, 0.00272081, 0.00275944, 0.00278211, 0.00279948, 0.00280843, 0.00281495, 0.00281962, 0.0028218", \
            "0.00244308, 0.00253935, 0.00263465, 0.00268168, 0.00271382, 0.00274727, 0.00277915, 0.00277655, 0.00278482, 0.0027882", \
            "0.00244333, 0.00251802, 0.00260536, 0.00265479, 0.00269198, 0.00273419, 0.0027663, 0.00279334, 0.00280041, 0.00281579", \
            "0.00248989, 0.0025488, 0.00262767, 0.00267602, 0.00271465, 0.00276094, 0.00279761, 0.00281853, 0.0028484, 0.00283018", \
            "0.00255994, 0.00260524, 0.00267579, 0.00272222, 0.0027606, 0.00280929, 0.00284897, 0.00288093, 0.0028916, 0.00293098", \
            "0.00271186, 0.00273723, 0.00279445, 0.00283656, 0.00287387, 0.00292328, 0.00296655, 0.00300211, 0.00303438, 0.00303176", \
            "0.00292326, 0.00292813, 0.00297132, 0.00300803, 0.00304281, 0.00309163, 0.00313682, 0.0031749, 0.00320717, 0.00321895", \
            "0.00327602, 0.00325349, 0.00327814, 0.00330729, 0.00333763, 0.00338368, 0.00342948, 0.00347008, 0.00349995, 0.00352373", \
            "0.00380856, 0.00375023, 0.00375246, 0.00377189, 0.003796, 0.00383689, 0.00388124, 0.00392364, 0.00395831, 0.00398329", \
            "0.00464515, 0.0045347, 0.0045071, 0.00451345, 0.00452891, 0.0045614, 0.00460168, 0.0046436, 0.00468067, 0.00471045", \
            "0.00579897, 0.00561995, 0.00555523, 0.00554574, 0.00555017, 0.00557114, 0.00560457, 0.00564313, 0.0056814, 0.00571358" \
          );
        }
        fall_power (energy_13x10) {
          index_1 ("0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47, 0.6408, 0.9, 1.263, 1.8, 2.5074");
          index_2 ("0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00499972, 0.00513989, 0.00522229, 0.00524392, 0.00526088, 0.00526836, 0.00527482, 0.00528235, 0.00528072, 0.00528202", \
            "0.00493577, 0.00506709, 0.0051525, 0.00518113, 0.00519616, 0.00520913, 0.00521763, 0.00522219, 0.00522503, 0.00522662", \
            "0.00489306, 0.00501694, 0.00510775, 0.00514102, 0.00516023, 0.00517494, 0.00518345, 0.00518983, 0.00519361, 0.00519594", \
            "0.0048311, 0.00493823, 0.00503611, 0.00508073, 0.00510742, 0.00513353, 0.00515292, 0.00514942, 0.0051602, 0.00516449", \
            "0.00483785, 0.00492282, 0.00501792, 0.00506726, 0.00510324, 0.005141, 0.00516749, 0.00518971, 0.00521964, 0.00523374", \
            "0.00488847, 0.00495644, 0.00504475, 0.00509522, 0.00513317, 0.00517578, 0.00520679, 0.00522664, 0.0052544, 0.00523804", \
            "0.00496205, 0.00501486, 0.00509552, 0.00514554, 0.00518443, 0.00523025, 0.0052652, 0.00529148, 0.00530117, 0.0053284", \
            "0.00511907, 0.00514911, 0.00521663, 0.00526351, 0.00530275, 0.00535165, 0.00539115, 0.00542061, 0.00544613, 0.00544832", \
            "0.00533528, 0.00534138, 0.00539423, 0.00543643, 0.00547423, 0.00552392, 0.00556631, 0.0055987, 0.0056256, 0.00563524", \
            "0.00569369, 0.00566729, 0.00570005, 0.00573528, 0.00576958, 0.0058183, 0.00586273, 0.0058991, 0.00592512, 0.00594308", \
            "0.00623214, 0.00616311, 0.00617126, 0.00619646, 0.00622541, 0.00627064, 0.00631555, 0.00635486, 0.00638441, 0.0064056", \
            "0.0070746, 0.00694541, 0.00691969, 0.00693152, 0.00695216, 0.00699044, 0.00703328, 0.00707385, 0.00710702, 0.00713086", \
            "0.00823309, 0.00802837, 0.0079601, 0.00795496, 0.00796449, 0.00799247, 0.00803035, 0.00806998, 0.00810499, 0.00813147" \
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
