/* Study sample of method b at ff_125C_1v95 (library ulholdcontour_b_ff_125C_1v95), written by make study-samples (ulholdcontour.samples): each cell group names the run that made it. Do not edit by hand. */
library ("ulholdcontour_b_ff_125C_1v95") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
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
  nom_voltage : 1.95;
  nom_temperature : 125;
  operating_conditions ("ff_125C_1v95") {
    process : 1;
    voltage : 1.95;
    temperature : 125;
  }
  default_operating_conditions : "ff_125C_1v95";
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.95);
  voltage_map (VPWR, 1.95);
  lu_table_template ("constraint_6x5") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6");
    index_2 ("1, 2, 3, 4, 5");
  }
  lu_table_template ("constraint_6x6") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6");
    index_2 ("1, 2, 3, 4, 5, 6");
  }
  lu_table_template ("delay_8x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    /* run: make hot of 2026-12-23 at c926d8d */
    area : 20.0192;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.0021567626;
      rise_capacitance : 0.002156765;
      fall_capacitance : 0.0021567602;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0019210409;
      rise_capacitance : 0.0019209376;
      fall_capacitance : 0.0019211441;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_6x6") {
          index_1 ("0.01, 0.034996355, 0.12247449, 0.42861606, 0.96430803, 1.5");
          index_2 ("0.01, 0.034996355, 0.12247449, 0.42861606, 0.96430803, 1.5");
          values ("0.049098762, 0.041088465, 0.024502436, 0.014216619, 0.024721287, 0.046816424", \
            "0.055885242, 0.047874946, 0.031238916, 0.020590388, 0.030727399, 0.052582192", \
            "0.074973899, 0.067139953, 0.048806552, 0.036287453, 0.045493975, 0.066885701", \
            "0.10058325, 0.092520004, 0.070046574, 0.054200155, 0.062761276, 0.084798402", \
            "0.10094701, 0.09274222, 0.067989711, 0.049186083, 0.058406739, 0.081363008", \
            "0.081644142, 0.073332081, 0.047708139, 0.026694928, 0.037411306, 0.061644423");
        }
        fall_constraint ("constraint_6x6") {
          index_1 ("0.01, 0.034996355, 0.12247449, 0.42861606, 0.96430803, 1.5");
          index_2 ("0.01, 0.034996355, 0.12247449, 0.42861606, 0.96430803, 1.5");
          values ("0.069095537, 0.06272244, 0.044705421, 0.016195774, 0.0069919924, 0.017831495", \
            "0.076613682, 0.070190585, 0.052173567, 0.023926324, 0.014824603, 0.025562045", \
            "0.10783665, 0.10154336, 0.083369417, 0.055433437, 0.045760858, 0.055954348", \
            "0.20290556, 0.19656227, 0.17791907, 0.14911168, 0.13718191, 0.14541698", \
            "0.32116937, 0.31497509, 0.29767774, 0.26985809, 0.25823135, 0.26576259", \
            "0.42181164, 0.41570598, 0.39992067, 0.37476792, 0.3643756, 0.37216286");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_6x5") {
          index_1 ("0.01, 0.034996355, 0.12247449, 0.42861606, 0.96430803, 1.5");
          index_2 ("0.01, 0.034996355, 0.12247449, 0.42861606, 1.5");
          values ("-0.020211387, -0.01467871, -0.0033928025, 0.0015554528, -0.037855161", \
            "-0.026989146, -0.021456469, -0.0099800692, -0.0046158739, -0.043526589", \
            "-0.043538948, -0.037674659, -0.02558016, -0.019408206, -0.057460189", \
            "-0.057332509, -0.051231538, -0.038675367, -0.033423972, -0.074384869", \
            "-0.04168728, -0.035586309, -0.023885671, -0.022134013, -0.06879939", \
            "-0.0083354107, -0.0022945876, 0.0078987157, 0.0058335983, -0.047090403");
        }
        fall_constraint ("constraint_6x6") {
          index_1 ("0.01, 0.034996355, 0.12247449, 0.42861606, 0.96430803, 1.5");
          index_2 ("0.01, 0.034996355, 0.12247449, 0.42861606, 0.96430803, 1.5");
          values ("-0.022112085, -0.016123024, 0.0027573706, 0.030943966, 0.037494642, 0.027139168", \
            "-0.029676457, -0.023548493, -0.0048952365, 0.023035918, 0.029799623, 0.019609764", \
            "-0.060556766, -0.054127814, -0.035533665, -0.0074730077, 0.00045561311, -0.0090857096", \
            "-0.14226119, -0.13610117, -0.11797847, -0.090442586, -0.079611846, -0.087242618", \
            "-0.24607806, -0.24046518, -0.22434468, -0.19962962, -0.18996332, -0.19759409", \
            "-0.33550516, -0.33036184, -0.31664646, -0.29500359, -0.28806719, -0.29722452");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.216074;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("delay_8x8") {
          index_1 ("0.01, 0.02045833, 0.041854327, 0.085626963, 0.17517847, 0.35838589, 0.73319768, 1.5");
          index_2 ("0.0005, 0.001189841, 0.0028314433, 0.0067379346, 0.016034142, 0.038156159, 0.090799526, 0.216074");
          values ("0.19599024, 0.20162531, 0.21369936, 0.24048605, 0.30288823, 0.44992432, 0.79832344, 1.6263656", \
            "0.19878665, 0.20442121, 0.21649734, 0.24328688, 0.30569067, 0.452721, 0.80101694, 1.6292097", \
            "0.20472648, 0.21035959, 0.22243331, 0.24922114, 0.3116229, 0.45865904, 0.8069917, 1.6351074", \
            "0.21689835, 0.22253327, 0.23460854, 0.26139776, 0.32380107, 0.47083489, 0.81910225, 1.6472277", \
            "0.23591761, 0.24155645, 0.2536308, 0.28041702, 0.34281851, 0.48985327, 0.83815788, 1.6663737", \
            "0.25816356, 0.26380668, 0.27588725, 0.30266792, 0.36504827, 0.51208723, 0.86053433, 1.6886436", \
            "0.28063115, 0.28628943, 0.29837916, 0.3251485, 0.38750643, 0.53456451, 0.88292274, 1.71118", \
            "0.29284404, 0.29855128, 0.31067956, 0.3374229, 0.3997378, 0.54678906, 0.89514136, 1.7232558");
        }
        cell_fall ("delay_8x8") {
          index_1 ("0.01, 0.02045833, 0.041854327, 0.085626963, 0.17517847, 0.35838589, 0.73319768, 1.5");
          index_2 ("0.0005, 0.001189841, 0.0028314433, 0.0067379346, 0.016034142, 0.038156159, 0.090799526, 0.216074");
          values ("0.2120304, 0.21605978, 0.22405517, 0.23917178, 0.26869229, 0.33297996, 0.48403858, 0.84330711", \
            "0.21479781, 0.21882497, 0.22681679, 0.24193679, 0.27145766, 0.33574375, 0.4867989, 0.84609525", \
            "0.22065561, 0.22468863, 0.23267783, 0.24779874, 0.27731663, 0.34160178, 0.49262856, 0.8519298", \
            "0.23246232, 0.23648356, 0.2444789, 0.25959872, 0.28911714, 0.35340443, 0.50446078, 0.8637598", \
            "0.25024089, 0.25426738, 0.26226148, 0.27738169, 0.30689791, 0.37118765, 0.52223197, 0.88150146", \
            "0.27024457, 0.27427203, 0.28227091, 0.29738927, 0.32690913, 0.39120349, 0.54222055, 0.90150219", \
            "0.28792986, 0.2919611, 0.29995805, 0.31508015, 0.34460285, 0.40889191, 0.55995851, 0.91924297", \
            "0.28813027, 0.29216148, 0.30016257, 0.31529337, 0.34482284, 0.40912277, 0.56018295, 0.91945139");
        }
        rise_transition ("delay_8x8") {
          index_1 ("0.01, 0.02045833, 0.041854327, 0.085626963, 0.17517847, 0.35838589, 0.73319768, 1.5");
          index_2 ("0.0005, 0.001189841, 0.0028314433, 0.0067379346, 0.016034142, 0.038156159, 0.090799526, 0.216074");
          values ("0.024016613, 0.029438627, 0.042742954, 0.07661096, 0.16093797, 0.36348992, 0.84624296, 1.995338", \
            "0.024006947, 0.029440713, 0.042743267, 0.076624012, 0.16094865, 0.36348112, 0.84640993, 1.9955762", \
            "0.024015612, 0.029444511, 0.04274341, 0.076627096, 0.16094003, 0.36348157, 0.84640433, 1.9953666", \
            "0.024016332, 0.029450374, 0.042746305, 0.076618534, 0.1609339, 0.36349051, 0.84640914, 1.9955287", \
            "0.024022064, 0.029455668, 0.042751857, 0.076625579, 0.16095096, 0.36348118, 0.84640637, 1.9955563", \
            "0.024096041, 0.029516564, 0.042778148, 0.076647591, 0.16092846, 0.36358066, 0.8463387, 1.995605", \
            "0.024254415, 0.02966002, 0.042901743, 0.076696501, 0.16097104, 0.36354172, 0.84636479, 1.995461", \
            "0.024688105, 0.03008801, 0.043212504, 0.076852135, 0.16100924, 0.36359725, 0.8463903, 1.9954355");
        }
        fall_transition ("delay_8x8") {
          index_1 ("0.01, 0.02045833, 0.041854327, 0.085626963, 0.17517847, 0.35838589, 0.73319768, 1.5");
          index_2 ("0.0005, 0.001189841, 0.0028314433, 0.0067379346, 0.016034142, 0.038156159, 0.090799526, 0.216074");
          values ("0.017349331, 0.020279936, 0.026500467, 0.040170445, 0.072914997, 0.15558705, 0.35889578, 0.84508841", \
            "0.01734579, 0.020280317, 0.026503281, 0.040170018, 0.07290206, 0.15558753, 0.35887381, 0.84515823", \
            "0.017355087, 0.020279595, 0.026498265, 0.040166267, 0.072915121, 0.15558751, 0.35884002, 0.84508709", \
            "0.017348821, 0.020280417, 0.026500119, 0.040170263, 0.072900115, 0.15558752, 0.35889205, 0.84518342", \
            "0.017352654, 0.020280352, 0.026508594, 0.040167408, 0.072919086, 0.15558783, 0.35887594, 0.84505561", \
            "0.017357066, 0.020282959, 0.026502465, 0.040170269, 0.072905124, 0.15557466, 0.35883954, 0.84499829", \
            "0.017376028, 0.020299877, 0.026518329, 0.040183113, 0.072920229, 0.15559135, 0.35884536, 0.84508825", \
            "0.017409564, 0.020327973, 0.026550706, 0.040204317, 0.072936849, 0.15559651, 0.35888666, 0.84505726");
        }
      }
    }
  }
}
