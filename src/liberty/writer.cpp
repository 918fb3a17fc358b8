#include "common/error.h"
#include "common/text.h"
#include "liberty/library.h"
#include "measure/table.h"

#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>

namespace unceff {

namespace {

// Ten significant digits keep the rounding of every written figure far below the 1 % the checks allow.
constexpr int numberDigits = 10;

const char *const tableNames[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

// Supply names of the voltage_map, with the corner's supply on the power and n-well nets.
const char *const supplyNames[] = {"VPWR", "VGND", "VPB", "VNB"};
bool isPowered(const std::string &supply) { return supply == "VPWR" || supply == "VPB"; }

std::string number(double value, const std::string &what) {
  if (!std::isfinite(value))
    throw Error(what + " is not a finite number");
  if (value == 0)
    return "0";
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.*g", numberDigits, value);
  return buffer;
}

std::string quoted(const std::string &text, const std::string &what) {
  if (text.find_first_of("\"\\\n") != std::string::npos)
    throw Error(what + " holds a quote, backslash or line break: " + text);
  return "\"" + text + "\"";
}

// A plain Liberty name (cell, pin, template); anything else would need quoting in some readers.
std::string plainName(const std::string &name, const std::string &what) {
  if (name.empty())
    throw Error(what + " has no name");
  for (char c : name)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
      throw Error(what + " has a name that is not plain: " + name);
  return name;
}

// Multiplier and scale of a unit such as "1V" or "1pf".
struct Unit {
  std::string multiplier, symbol;
  double scale = 0;
};

Unit parseUnit(const std::string &text, const std::string &base, const std::string &what) {
  static const std::map<std::string, double> prefixes = {{"", 1},     {"k", 1e3},   {"m", 1e-3}, {"u", 1e-6},
                                                         {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
  std::string word = trim(text);
  size_t digits = word.find_first_not_of("0123456789.");
  if (digits == 0 || digits == std::string::npos)
    throw Error(what + " '" + text + "' is not a unit");
  Unit unit;
  unit.multiplier = word.substr(0, digits);
  unit.symbol = word.substr(digits);
  std::string symbol = lower(unit.symbol);
  if (symbol.size() < base.size() || symbol.compare(symbol.size() - base.size(), base.size(), base) != 0)
    throw Error(what + " '" + text + "' is not in " + base);
  auto prefix = prefixes.find(symbol.substr(0, symbol.size() - base.size()));
  if (prefix == prefixes.end())
    throw Error(what + " '" + text + "' is not a unit");
  unit.scale = parseNumber(unit.multiplier, what) * prefix->second;
  return unit;
}

// Table2::check covers sizes, rising indices and finite values. A negative slew or load is refused as
// well, because OpenSTA would take it without complaint.
void checkTable(const Table2 &table, const std::string &what) {
  table.check(what);
  if (table.index1.front() < 0 || table.index2.front() < 0)
    throw Error(what + ": negative index value");
}

std::string templateName(const Table2 &table) {
  return "del_1_" + std::to_string(table.index1.size()) + "_" + std::to_string(table.index2.size());
}

std::string templateName(const Table1 &table) { return "receiver_" + std::to_string(table.index1.size()); }

std::string templateName(const DriverWaveform &waveform) {
  return "driver_waveform_" + std::to_string(waveform.slews.size()) + "_" + std::to_string(waveform.shares.size());
}

// Receiver capacitance is a charge over a voltage change, so it is never negative.
void checkReceiver(const Table1 &table, const std::string &what) {
  table.check(what);
  if (table.index1.front() < 0)
    throw Error(what + ": negative index value");
  for (double value : table.values)
    if (value < 0)
      throw Error(what + ": negative capacitance");
}

void checkReceiver(const Table2 &table, const std::string &what) {
  checkTable(table, what);
  for (double value : table.values)
    if (value < 0)
      throw Error(what + ": negative capacitance");
}

class Writer {
public:
  explicit Writer(const Library &library) : library_(library) {}

  std::string write() {
    const Corner &corner = library_.corner;
    std::string libraryName = plainName(library_.name, "library");
    if (library_.cells.empty())
      throw Error("library " + libraryName + " has no cells");
    if (!(corner.timeScale > 0) || !(corner.capacitanceScale > 0))
      throw Error("library " + libraryName + ": corner " + corner.name + " has no time or capacitance scale");

    // Every table is checked before any text is made, so that a fault never leaves half a library.
    std::map<std::string, const Table2 *> templates;
    std::map<std::string, const Table1 *> slewTemplates;
    for (const CellGroup &cell : library_.cells)
      checkCell(cell, templates, slewTemplates);
    std::map<std::string, const DriverWaveform *> waveformTemplates;
    checkWaveforms(waveformTemplates);

    Unit load = parseUnit(corner.capacitiveLoadUnit, "f", "capacitive_load_unit of corner " + corner.name);
    Unit voltage = parseUnit(corner.voltageUnit, "v", "voltage_unit of corner " + corner.name);
    parseUnit(corner.timeUnit, "s", "time_unit of corner " + corner.name);
    parseUnit(corner.currentUnit, "a", "current_unit of corner " + corner.name);
    parseUnit(corner.pullingResistanceUnit, "ohm", "pulling_resistance_unit of corner " + corner.name);
    parseUnit(corner.leakagePowerUnit, "w", "leakage_power_unit of corner " + corner.name);
    std::string where = "corner " + corner.name;
    std::string supply = number(corner.voltage / voltage.scale, where + " nom_voltage");
    std::string temperature = number(corner.temperature, where + " nom_temperature");
    std::string operatingName = plainName(corner.name, "corner");

    line(0, "/* Written by unceff from its own ngspice runs at " + corner.name + ", with the operating values of the"
            " kit's Liberty header. */");
    line(0, "library (" + libraryName + ") {");
    line(1, "delay_model : table_lookup;");
    line(1, "time_unit : " + quoted(corner.timeUnit, where) + ";");
    line(1, "voltage_unit : " + quoted(corner.voltageUnit, where) + ";");
    line(1, "current_unit : " + quoted(corner.currentUnit, where) + ";");
    line(1, "pulling_resistance_unit : " + quoted(corner.pullingResistanceUnit, where) + ";");
    line(1, "leakage_power_unit : " + quoted(corner.leakagePowerUnit, where) + ";");
    line(1, "capacitive_load_unit (" + load.multiplier + ", " + lower(load.symbol) + ");");
    line(1, "nom_process : 1;");
    line(1, "nom_voltage : " + supply + ";");
    line(1, "nom_temperature : " + temperature + ";");
    percent("input_threshold_pct_rise", corner.inputThresholdRise);
    percent("input_threshold_pct_fall", corner.inputThresholdFall);
    percent("output_threshold_pct_rise", corner.outputThresholdRise);
    percent("output_threshold_pct_fall", corner.outputThresholdFall);
    percent("slew_lower_threshold_pct_rise", corner.slewLowerRise);
    percent("slew_lower_threshold_pct_fall", corner.slewLowerFall);
    percent("slew_upper_threshold_pct_rise", corner.slewUpperRise);
    percent("slew_upper_threshold_pct_fall", corner.slewUpperFall);
    line(1, "slew_derate_from_library : " + number(corner.slewDerate, where + " slew_derate_from_library") + ";");
    line(1, "default_max_transition : " + time(corner.defaultMaxTransition, where + " default_max_transition") + ";");
    line(1, "default_input_pin_cap : 0;");
    line(1, "default_output_pin_cap : 0;");
    line(1, "default_inout_pin_cap : 0;");

    // operating point and supplies
    line(1, "operating_conditions (" + operatingName + ") {");
    line(2, "process : 1;");
    line(2, "voltage : " + supply + ";");
    line(2, "temperature : " + temperature + ";");
    line(1, "}");
    line(1, "default_operating_conditions : " + operatingName + ";");
    for (const char *name : supplyNames)
      line(1, std::string("voltage_map (") + name + ", " + (isPowered(name) ? supply : "0") + ");");

    // templates
    for (const auto &[name, table] : templates) {
      line(1, "lu_table_template (" + name + ") {");
      line(2, "variable_1 : input_net_transition;");
      line(2, "variable_2 : total_output_net_capacitance;");
      writeIndices(2, *table, name);
      line(1, "}");
    }
    for (const auto &[name, table] : slewTemplates) {
      line(1, "lu_table_template (" + name + ") {");
      line(2, "variable_1 : input_net_transition;");
      writeIndex(2, *table, name);
      line(1, "}");
    }
    for (const auto &[name, waveform] : waveformTemplates) {
      line(1, "lu_table_template (" + name + ") {");
      line(2, "variable_1 : input_net_transition;");
      line(2, "variable_2 : normalized_voltage;");
      writeWaveformIndices(2, *waveform);
      line(1, "}");
    }

    // the input edge that every table assumes
    for (const DriverWaveform &waveform : library_.waveforms)
      writeWaveform(waveform);

    for (const CellGroup &cell : library_.cells)
      writeCell(cell);
    line(0, "}");
    return text_.str();
  }

private:
  void line(int depth, const std::string &text) { text_ << std::string(2 * depth, ' ') << text << '\n'; }

  std::string time(double seconds, const std::string &what) {
    return number(seconds / library_.corner.timeScale, what);
  }
  std::string capacitance(double farads, const std::string &what) {
    return number(farads / library_.corner.capacitanceScale, what);
  }

  void percent(const char *name, double share) {
    line(1, std::string(name) + " : " + number(share * 100, "corner " + library_.corner.name + " " + name) + ";");
  }

  static std::string arcName(const CellGroup &cell, const PinGroup &pin, const TimingGroup &timing) {
    std::string name = "cell " + cell.name + " pin " + pin.name + " arc " + timing.relatedPin + " -> " + pin.name;
    if (!timing.type.empty())
      name += " " + timing.type;
    return name + (timing.when.empty() ? " (unconditional)" : " when " + timing.when);
  }

  void checkCell(const CellGroup &cell, std::map<std::string, const Table2 *> &templates,
                 std::map<std::string, const Table1 *> &slewTemplates) {
    std::string where = "cell " + cell.name;
    plainName(cell.name, "cell");
    if (cell.comment.find("*/") != std::string::npos || cell.comment.find('\n') != std::string::npos)
      throw Error(where + ": the comment holds */ or a line break: " + cell.comment);
    if (!(cell.area > 0))
      throw Error(where + ": area " + number(cell.area, where + " area") + " is not positive");

    std::set<std::string> names;
    for (const PgPin &pgPin : cell.pgPins) {
      std::string what = where + " pg_pin " + pgPin.name;
      plainName(pgPin.name, what);
      if (pgPin.type != "primary_power" && pgPin.type != "primary_ground" && pgPin.type != "nwell" &&
          pgPin.type != "pwell")
        throw Error(what + ": pg_type '" + pgPin.type + "' is not primary_power, primary_ground, nwell or pwell");
      bool known = false;
      for (const char *name : supplyNames)
        known = known || pgPin.voltageName == name;
      if (!known)
        throw Error(what + ": voltage_name '" + pgPin.voltageName + "' is not in the voltage_map");
      if (!names.insert(pgPin.name).second)
        throw Error(what + " appears twice");
    }
    if (!hasPgType(cell, "primary_power") || !hasPgType(cell, "primary_ground"))
      throw Error(where + " has no primary_power or no primary_ground pg_pin");

    std::set<std::string> inputs;
    for (const PinGroup &pin : cell.pins) {
      std::string what = where + " pin " + pin.name;
      plainName(pin.name, what);
      if (!names.insert(pin.name).second)
        throw Error(what + " appears twice");
      if (pin.direction == "input")
        inputs.insert(pin.name);
      else if (pin.direction != "output")
        throw Error(what + ": direction '" + pin.direction + "' is neither input nor output");
    }

    for (const PinGroup &pin : cell.pins) {
      std::string what = where + " pin " + pin.name;
      if (pin.direction == "input") {
        if (!pin.timings.empty())
          throw Error(what + ": an input pin holds timing groups");
        for (double value : {pin.capacitance, pin.riseCapacitance, pin.fallCapacitance})
          if (!(value > 0))
            throw Error(what + ": pin capacitance " + number(value, what + " capacitance") + " is not positive");
        for (size_t slot = 0; slot < pin.receivers.size(); ++slot)
          if (pin.receivers[slot]) {
            checkReceiver(*pin.receivers[slot], what + " " + receiverNames[slot]);
            slewTemplates.emplace(templateName(*pin.receivers[slot]), &*pin.receivers[slot]);
          }
        continue;
      }
      for (const auto &receiver : pin.receivers)
        if (receiver)
          throw Error(what + ": an output pin holds receiver capacitance");

      if (pin.function.empty())
        throw Error(what + ": output has no function");
      quoted(pin.function, what + " function");
      if (!(pin.maxCapacitance > 0))
        throw Error(what + ": max_capacitance " + number(pin.maxCapacitance, what + " max_capacitance") +
                    " is not positive");
      number(pin.capacitance, what + " capacitance");
      if (!pin.threeState.empty()) {
        quoted(pin.threeState, what + " three_state");
        if (!(pin.capacitance > 0))
          throw Error(what + ": three-state output has no positive capacitance");
      }

      for (const TimingGroup &timing : pin.timings) {
        std::string arc = arcName(cell, pin, timing);
        if (!inputs.count(timing.relatedPin))
          throw Error(arc + ": related_pin '" + timing.relatedPin + "' is not an input of the cell");
        if (timing.sense != "positive_unate" && timing.sense != "negative_unate" && timing.sense != "non_unate")
          throw Error(arc + ": timing_sense '" + timing.sense + "' is not a unateness");
        if (!timing.type.empty())
          plainName(timing.type, arc + " timing_type");
        quoted(timing.when, arc + " when");
        quoted(timing.sdfCond, arc + " sdf_cond");
        if (timing.when.empty() && !timing.sdfCond.empty())
          throw Error(arc + ": sdf_cond without when");

        const std::optional<Table2> *tables[] = {&timing.cellRise, &timing.riseTransition, &timing.cellFall,
                                                 &timing.fallTransition};
        bool any = false;
        for (int i = 0; i < 4; ++i) {
          if (!*tables[i])
            continue;
          any = true;
          checkTable(**tables[i], arc + " " + tableNames[i]);
          templates.emplace(templateName(**tables[i]), &**tables[i]);
        }
        const std::optional<double> *scalars[] = {&timing.riseTransitionScalar, &timing.fallTransitionScalar};
        for (int i = 0; i < 2; ++i) {
          if (!*scalars[i])
            continue;
          if (*tables[2 * i + 1])
            throw Error(arc + ": " + tableNames[2 * i + 1] + " is both a table and a scalar");
          if (!(**scalars[i] >= 0))
            throw Error(arc + ": scalar " + tableNames[2 * i + 1] + " " + number(**scalars[i], arc) +
                        " is not a transition");
          any = true;
        }
        if (!any)
          throw Error(arc + ": timing group without any table");
        for (size_t slot = 0; slot < timing.receivers.size(); ++slot)
          if (timing.receivers[slot]) {
            checkReceiver(*timing.receivers[slot], arc + " " + receiverNames[slot]);
            templates.emplace(templateName(*timing.receivers[slot]), &*timing.receivers[slot]);
          }
      }
    }
  }

  // Every waveform is checked as the tables are, and both cell-level names must be defined, because OpenSTA
  // takes an undefined driver_waveform name without a warning.
  void checkWaveforms(std::map<std::string, const DriverWaveform *> &waveformTemplates) {
    std::string where = "library " + library_.name;
    if (library_.waveforms.empty())
      throw Error(where + " has no normalized_driver_waveform, so it does not say which input edge its tables assume");
    std::set<std::string> names;
    for (const DriverWaveform &waveform : library_.waveforms) {
      std::string what = where + " normalized_driver_waveform '" + waveform.name + "'";
      if (waveform.name.empty())
        throw Error(where + ": a normalized_driver_waveform has no name");
      quoted(waveform.name, what);
      if (!names.insert(waveform.name).second)
        throw Error(what + " is defined twice");
      checkWaveform(waveform, what);
      waveformTemplates.emplace(templateName(waveform), &waveform);
    }
    const std::pair<const char *, const std::string *> uses[] = {{"driver_waveform_rise", &library_.waveformRise},
                                                                 {"driver_waveform_fall", &library_.waveformFall}};
    for (const auto &[attribute, name] : uses)
      if (!names.count(*name))
        throw Error(where + ": " + attribute + " '" + *name + "' names no normalized_driver_waveform of the library");
  }

  void checkWaveform(const DriverWaveform &waveform, const std::string &what) {
    const auto &slews = waveform.slews, &shares = waveform.shares;
    if (slews.empty())
      throw Error(what + ": index_1 holds no slew");
    for (size_t k = 0; k < slews.size(); ++k)
      if (!(slews[k] > 0) || !std::isfinite(slews[k]) || (k > 0 && !(slews[k] > slews[k - 1])))
        throw Error(what + ": index_1 is not positive slews that rise");
    if (shares.size() < 2 || shares.front() != 0 || shares.back() != 1)
      throw Error(what + ": index_2 does not run from share 0 to share 1 of the swing");
    for (size_t k = 1; k < shares.size(); ++k)
      if (!(shares[k] > shares[k - 1]))
        throw Error(what + ": index_2 does not rise");
    if (waveform.times.size() != slews.size())
      throw Error(what + ": " + std::to_string(waveform.times.size()) + " rows of values for " +
                  std::to_string(slews.size()) + " slews");
    for (size_t row = 0; row < slews.size(); ++row) {
      const std::vector<double> &times = waveform.times[row];
      std::string at = what + " row " + std::to_string(row + 1);
      if (times.size() != shares.size())
        throw Error(at + ": " + std::to_string(times.size()) + " times for " + std::to_string(shares.size()) +
                    " shares");
      for (size_t k = 0; k < times.size(); ++k)
        number(times[k], at);
      if (times.front() != 0)
        throw Error(at + ": the edge does not start at time 0");
      for (size_t k = 1; k < times.size(); ++k)
        if (!(times[k] > times[k - 1]))
          throw Error(at + ": the times do not rise");
    }
  }

  void writeWaveformIndices(int depth, const DriverWaveform &waveform) {
    std::string slews, shares;
    for (double slew : waveform.slews)
      slews += (slews.empty() ? "" : ", ") + time(slew, waveform.name + " index_1");
    for (double share : waveform.shares)
      shares += (shares.empty() ? "" : ", ") + number(share, waveform.name + " index_2");
    line(depth, "index_1 (\"" + slews + "\");");
    line(depth, "index_2 (\"" + shares + "\");");
  }

  void writeWaveform(const DriverWaveform &waveform) {
    line(1, "normalized_driver_waveform (" + templateName(waveform) + ") {");
    line(2, "driver_waveform_name : " + quoted(waveform.name, waveform.name) + ";");
    writeWaveformIndices(2, waveform);
    std::vector<std::string> rows;
    for (const std::vector<double> &times : waveform.times) {
      std::string values;
      for (double value : times)
        values += (values.empty() ? "" : ", ") + time(value, waveform.name + " values");
      rows.push_back(values);
    }
    writeValueRows(2, rows);
    line(1, "}");
  }

  static bool hasPgType(const CellGroup &cell, const std::string &type) {
    for (const PgPin &pgPin : cell.pgPins)
      if (pgPin.type == type)
        return true;
    return false;
  }

  static std::string supplyOf(const CellGroup &cell, const std::string &type) {
    for (const PgPin &pgPin : cell.pgPins)
      if (pgPin.type == type)
        return pgPin.name;
    return "";
  }

  void writeIndices(int depth, const Table2 &table, const std::string &what) {
    std::string slews, loads;
    for (double slew : table.index1)
      slews += (slews.empty() ? "" : ", ") + time(slew, what + " index_1");
    for (double load : table.index2)
      loads += (loads.empty() ? "" : ", ") + capacitance(load, what + " index_2");
    line(depth, "index_1 (\"" + slews + "\");");
    line(depth, "index_2 (\"" + loads + "\");");
  }

  void writeIndex(int depth, const Table1 &table, const std::string &what) {
    std::string slews;
    for (double slew : table.index1)
      slews += (slews.empty() ? "" : ", ") + time(slew, what + " index_1");
    line(depth, "index_1 (\"" + slews + "\");");
  }

  void writeTable(int depth, const char *name, const Table2 &table, const std::string &what,
                  bool capacitances = false) {
    line(depth, std::string(name) + " (" + templateName(table) + ") {");
    writeIndices(depth + 1, table, what);

    std::vector<std::string> rows;
    for (size_t row = 0; row < table.index1.size(); ++row) {
      std::string values;
      for (size_t column = 0; column < table.index2.size(); ++column) {
        double value = table.at(row, column);
        values += (column ? ", " : "") + (capacitances ? capacitance(value, what) : time(value, what));
      }
      rows.push_back(values);
    }
    writeValueRows(depth + 1, rows);
    line(depth, "}");
  }

  // values ("row", \ one row a line
  void writeValueRows(int depth, const std::vector<std::string> &rows) {
    for (size_t row = 0; row < rows.size(); ++row) {
      bool first = row == 0, last = row + 1 == rows.size();
      line(depth, std::string(first ? "values (" : "        ") + "\"" + rows[row] + "\"" + (last ? ");" : ", \\"));
    }
  }

  void writeReceivers(int depth, const ReceiverTables<Table1> &receivers, const std::string &what) {
    bool any = false;
    for (const auto &receiver : receivers)
      any = any || receiver;
    if (!any)
      return;
    line(depth, "receiver_capacitance () {");
    for (size_t slot = 0; slot < receivers.size(); ++slot) {
      if (!receivers[slot])
        continue;
      const Table1 &table = *receivers[slot];
      std::string name = receiverNames[slot], values;
      line(depth + 1, name + " (" + templateName(table) + ") {");
      writeIndex(depth + 2, table, what + " " + name);
      for (double value : table.values)
        values += (values.empty() ? "" : ", ") + capacitance(value, what + " " + name);
      line(depth + 2, "values (\"" + values + "\");");
      line(depth + 1, "}");
    }
    line(depth, "}");
  }

  void writeCell(const CellGroup &cell) {
    std::string where = "cell " + cell.name;
    std::string power = supplyOf(cell, "primary_power"), ground = supplyOf(cell, "primary_ground");

    line(1, "cell (" + cell.name + ") {");
    if (!cell.comment.empty())
      line(2, "/* " + cell.comment + " */");
    line(2, "area : " + number(cell.area, where + " area") + ";");
    line(2, "driver_waveform_rise : " + quoted(library_.waveformRise, where) + ";");
    line(2, "driver_waveform_fall : " + quoted(library_.waveformFall, where) + ";");
    for (const PgPin &pgPin : cell.pgPins) {
      line(2, "pg_pin (" + pgPin.name + ") {");
      line(3, "pg_type : " + pgPin.type + ";");
      line(3, "voltage_name : " + pgPin.voltageName + ";");
      line(2, "}");
    }

    for (const PinGroup &pin : cell.pins) {
      std::string what = where + " pin " + pin.name;
      line(2, "pin (" + pin.name + ") {");
      line(3, "direction : " + pin.direction + ";");
      if (pin.direction == "input") {
        line(3, "capacitance : " + capacitance(pin.capacitance, what + " capacitance") + ";");
        line(3, "rise_capacitance : " + capacitance(pin.riseCapacitance, what + " rise_capacitance") + ";");
        line(3, "fall_capacitance : " + capacitance(pin.fallCapacitance, what + " fall_capacitance") + ";");
        writeReceivers(3, pin.receivers, what);
      } else {
        line(3, "function : " + quoted(pin.function, what) + ";");
        if (!pin.threeState.empty())
          line(3, "three_state : " + quoted(pin.threeState, what) + ";");
        if (pin.capacitance > 0)
          line(3, "capacitance : " + capacitance(pin.capacitance, what + " capacitance") + ";");
        line(3, "max_capacitance : " + capacitance(pin.maxCapacitance, what + " max_capacitance") + ";");
      }
      line(3, "related_power_pin : " + power + ";");
      line(3, "related_ground_pin : " + ground + ";");

      for (const TimingGroup &timing : pin.timings) {
        std::string arc = arcName(cell, pin, timing);
        line(3, "timing () {");
        line(4, "related_pin : " + quoted(timing.relatedPin, arc) + ";");
        line(4, "timing_sense : " + timing.sense + ";");
        if (!timing.type.empty())
          line(4, "timing_type : " + timing.type + ";");
        if (!timing.when.empty())
          line(4, "when : " + quoted(timing.when, arc) + ";");
        if (!timing.sdfCond.empty())
          line(4, "sdf_cond : " + quoted(timing.sdfCond, arc) + ";");
        const std::optional<Table2> *tables[] = {&timing.cellRise, &timing.riseTransition, &timing.cellFall,
                                                 &timing.fallTransition};
        const std::optional<double> *scalars[] = {&timing.riseTransitionScalar, &timing.fallTransitionScalar};
        for (int i = 0; i < 4; ++i) {
          if (*tables[i])
            writeTable(4, tableNames[i], **tables[i], arc + " " + tableNames[i]);
          if (i % 2 == 1 && *scalars[i / 2]) {
            line(4, std::string(tableNames[i]) + " (scalar) {");
            line(5, "values (\"" + time(**scalars[i / 2], arc + " " + tableNames[i]) + "\");");
            line(4, "}");
          }
        }
        for (size_t slot = 0; slot < timing.receivers.size(); ++slot)
          if (timing.receivers[slot])
            writeTable(4, receiverNames[slot], *timing.receivers[slot], arc + " " + receiverNames[slot], true);
        line(3, "}");
      }
      line(2, "}");
    }
    line(1, "}");
  }

  const Library &library_;
  std::ostringstream text_;
};

} // namespace

const char *const receiverNames[4] = {"receiver_capacitance1_rise", "receiver_capacitance1_fall",
                                      "receiver_capacitance2_rise", "receiver_capacitance2_fall"};

size_t receiverSlot(int part, bool inputRises) {
  if (part != 1 && part != 2)
    throw Error("receiver capacitance has parts 1 and 2, not " + std::to_string(part));
  return size_t(2 * (part - 1) + (inputRises ? 0 : 1));
}

std::string writeLiberty(const Library &library) { return Writer(library).write(); }

} // namespace unceff
