#pragma once

#include <nlohmann/json.hpp>
#include <string>
#include <vector>

namespace unceff {

// Operating values of one corner, read from the header of the kit's Liberty file and never from its tables.
struct Corner {
  std::string name; // ss_n40C_1v28
  std::string process; // ss, from the file name
  std::string section; // model section from the kit's entry
  std::string kitLiberty; // the file it was read from
  double voltage = 0;     // nom_voltage, volts
  double temperature = 0; // nom_temperature, Celsius
  double inputThresholdRise = 0.5, inputThresholdFall = 0.5;
  double outputThresholdRise = 0.5, outputThresholdFall = 0.5;
  double slewLowerRise = 0.2, slewLowerFall = 0.2;
  double slewUpperRise = 0.8, slewUpperFall = 0.8;
  double slewDerate = 1;
  std::string timeUnit, capacitiveLoadUnit, voltageUnit, currentUnit, leakagePowerUnit, pullingResistanceUnit;
  double timeScale = 1e-9;        // seconds per time_unit
  double capacitanceScale = 1e-12; // farads per capacitive_load_unit
  double defaultMaxTransition = 0; // seconds
};

// Reads the header attributes (up to the first cell group); a missing attribute is an error naming it.
Corner readHeader(const std::string &libertyPath);

// Among the kit's Liberty files of one library, the corner whose nom_voltage is lowest (ccsnoise files left out).
std::string lowestSupplyCorner(const std::string &libertyFolder, const std::string &library);

nlohmann::json toJson(const Corner &corner);
Corner cornerFromJson(const nlohmann::json &json);

} // namespace unceff
