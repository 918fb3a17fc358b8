#include "extract/cellview.h"
#include "common/error.h"
#include "common/text.h"

#include <filesystem>

namespace unceff {

namespace {

const char *const directions[] = {"input", "output", "inout"};
const char *const uses[] = {"signal", "power", "ground"};

template <size_t N> bool oneOf(const std::string &value, const char *const (&allowed)[N]) {
  for (const char *item : allowed)
    if (value == item)
      return true;
  return false;
}

template <typename T> T need(const nlohmann::json &json, const char *key, const std::string &where) {
  if (!json.is_object() || !json.contains(key))
    throw Error(where + ": '" + key + "' is missing");
  try {
    return json.at(key).get<T>();
  } catch (const nlohmann::json::exception &) {
    throw Error(where + ": '" + key + "' has the wrong type");
  }
}

std::vector<std::string> portsOf(const CellView &cell, const std::string &direction) {
  std::vector<std::string> names;
  for (const Port &port : cell.ports)
    if (port.direction == direction && port.use == "signal")
      names.push_back(port.name);
  return names;
}

} // namespace

std::vector<std::string> CellView::inputs() const { return portsOf(*this, "input"); }

std::vector<std::string> CellView::outputs() const { return portsOf(*this, "output"); }

const Port &CellView::port(const std::string &portName) const {
  for (const Port &item : ports)
    if (item.name == portName)
      return item;
  throw Error("cell " + name + " has no port " + portName);
}

double CellView::ownCapacitanceOf(const std::string &output) const {
  auto found = ownCapacitance.find(output);
  return found == ownCapacitance.end() ? 0 : found->second;
}

nlohmann::json toJson(const CellView &cell) {
  nlohmann::json ports = nlohmann::json::array();
  for (const Port &port : cell.ports)
    ports.push_back({{"name", port.name}, {"direction", port.direction}, {"use", port.use}});
  nlohmann::json rails = nlohmann::json::object();
  for (const auto &[key, value] : cell.railCapacitance)
    rails[key] = value;
  return {{"name", cell.name},     {"ports", ports},          {"area", cell.area},
          {"netlist", cell.netlist}, {"railCapacitance", rails}, {"substrate", cell.substrate}};
}

CellView cellViewFromJson(const nlohmann::json &json) {
  CellView cell;
  cell.name = need<std::string>(json, "name", "cell view");
  std::string where = "cell view " + cell.name;
  cell.area = need<double>(json, "area", where);
  if (!(cell.area > 0))
    throw Error(where + ": area " + formatNumber(cell.area) + " is not positive");
  cell.netlist = need<std::string>(json, "netlist", where);
  cell.substrate = need<std::string>(json, "substrate", where);

  auto ports = need<nlohmann::json>(json, "ports", where);
  if (!ports.is_array() || ports.empty())
    throw Error(where + ": 'ports' is not a list of ports");
  for (const auto &item : ports) {
    Port port;
    port.name = need<std::string>(item, "name", where + " port");
    std::string portWhere = where + " port " + port.name;
    port.direction = need<std::string>(item, "direction", portWhere);
    port.use = need<std::string>(item, "use", portWhere);
    if (!oneOf(port.direction, directions))
      throw Error(portWhere + ": direction '" + port.direction + "' is not input, output or inout");
    if (!oneOf(port.use, uses))
      throw Error(portWhere + ": use '" + port.use + "' is not signal, power or ground");
    cell.ports.push_back(port);
  }

  auto rails = need<nlohmann::json>(json, "railCapacitance", where);
  if (!rails.is_object())
    throw Error(where + ": 'railCapacitance' is not an object");
  for (const auto &[key, value] : rails.items()) {
    if (!value.is_number())
      throw Error(where + ": railCapacitance " + key + " is not a number");
    cell.railCapacitance[key] = value.get<double>();
  }
  return cell;
}

// A relative netlist path is taken from the folder of the JSON file, so that a
// build folder can be moved as a whole.
CellView readCellView(const std::string &jsonPath) {
  std::string text = readFile(jsonPath);
  CellView cell;
  try {
    cell = cellViewFromJson(nlohmann::json::parse(text));
  } catch (const nlohmann::json::parse_error &error) {
    throw Error(jsonPath + ": not JSON (" + error.what() + ")");
  } catch (const Error &error) {
    throw Error(jsonPath + ": " + error.what());
  }
  std::filesystem::path netlist(cell.netlist);
  if (!cell.netlist.empty() && netlist.is_relative())
    cell.netlist = (std::filesystem::path(jsonPath).parent_path() / netlist).string();
  return cell;
}

} // namespace unceff
