/* Study sample of method a at ff_125C_1v95 (library ulholdcontour_a_ff_125C_1v95), written by make study-samples (ulholdcontour.samples): each cell group names the run that made it. Do not edit by hand. */
library ("ulholdcontour_a_ff_125C_1v95") {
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
          index_2 ("0.01, 0.034996355, 0.12247449, 0.27554528, 0.42861606, 1.5");
          values ("0.028, 0.0225, 0.0112, 0.0055854815, 0.0056, 0.0449", \
            "0.0348, 0.0293, 0.0179, 0.012085482, 0.0119, 0.0507", \
            "0.0526, 0.0467, 0.0343, 0.027685482, 0.0271, 0.0649", \
            "0.0714, 0.0648, 0.0504, 0.043485482, 0.043, 0.0826", \
            "0.062969287, 0.056169287, 0.040269287, 0.03375, 0.034164518, 0.078264518", \
            "0.0365, 0.0295, 0.0133, 0.0068807126, 0.0083, 0.0577");
        }
        fall_constraint ("constraint_6x6") {
          index_1 ("0.01, 0.034996355, 0.12247449, 0.42861606, 0.96430803, 1.5");
          index_2 ("0.01, 0.034996355, 0.12247449, 0.42861606, 0.96430803, 1.5");
          values ("0.0626, 0.0561, 0.0381, 0.0094, -0.00057758238, 0.0079", \
            "0.0701, 0.0637, 0.0456, 0.0172, 0.0072224176, 0.0156", \
            "0.1015, 0.0951, 0.0769, 0.0487, 0.038022418, 0.0458", \
            "0.1968, 0.1904, 0.1715, 0.1423, 0.12882242, 0.1343", \
            "0.31588793, 0.30978793, 0.29198793, 0.26338793, 0.25025, 0.25502758", \
            "0.4168, 0.4109, 0.395, 0.3686, 0.35686207, 0.3622");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_6x5") {
          index_1 ("0.01, 0.034996355, 0.12247449, 0.42861606, 0.96430803, 1.5");
          index_2 ("0.01, 0.034996355, 0.12247449, 0.42861606, 1.5");
          values ("-0.022, -0.0164, -0.005, 0.0004, -0.039", \
            "-0.0287, -0.0232, -0.0116, -0.0058, -0.0446", \
            "-0.0457, -0.0397, -0.0273, -0.0207, -0.0586", \
            "-0.0607, -0.0544, -0.0411, -0.035, -0.0756", \
            "-0.047209538, -0.040609538, -0.027509538, -0.024309538, -0.070409538", \
            "-0.0159, -0.0093, 0.0031, 0.0032, -0.0491");
        }
        fall_constraint ("constraint_6x6") {
          index_1 ("0.01, 0.034996355, 0.12247449, 0.42861606, 0.96430803, 1.5");
          index_2 ("0.01, 0.034996355, 0.12247449, 0.42861606, 0.96430803, 1.5");
          values ("-0.0435, -0.0367, -0.0177, 0.0107, 0.017583392, 0.0072", \
            "-0.051, -0.0442, -0.0252, 0.0029, 0.0097833916, -0.0005", \
            "-0.0824, -0.0756, -0.0564, -0.0284, -0.020416608, -0.0301", \
            "-0.1734, -0.1667, -0.1466, -0.1179, -0.10711661, -0.1147", \
            "-0.28880453, -0.28220453, -0.26250453, -0.23410453, -0.2238, -0.23078339", \
            "-0.3885, -0.3821, -0.3632, -0.3358, -0.32689547, -0.3344");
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
