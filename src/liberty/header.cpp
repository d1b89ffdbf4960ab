// Kit library header and grids
#include "liberty/header.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <map>
#include <regex>
#include <set>

#include "common/error.h"
#include "liberty/parser.h"
#include "liberty/table_model.h"
#include "spice/hash.h"

namespace vorcc::liberty {

namespace json = boost::json;

namespace {

std::string quote(const std::string& text) { return "\"" + text + "\""; }

bool inCell(const std::vector<const Group*>& path) { return path.size() >= 2 && path[1]->type == "cell"; }

bool matchesCell(const std::string& libertyName, const std::string& request) {
  if (libertyName == request) return true;
  size_t split = libertyName.find("__");
  return split != std::string::npos && libertyName.compare(split + 2, std::string::npos, request) == 0;
}

}

ParseFilter kitHeaderFilter(const std::vector<std::string>& cells) {
  ParseFilter filter;
  filter.keepGroup = [cells](const std::vector<const Group*>& path, const std::string& type,
                              const std::vector<std::string>& arguments) {
    const size_t depth = path.size();
    if (depth == 1) {
      if (type != "cell") return true;
      if (arguments.empty()) return false;
      return std::any_of(cells.begin(), cells.end(),
                         [&](const std::string& request) { return matchesCell(arguments.front(), request); });
    }
    if (!inCell(path)) return true;
    if (depth == 2) return type == "pin";
    if (depth == 3) return type == "timing" || type == "internal_power";
    return depth == 4;
  };
  filter.keepAttribute = [](const std::vector<const Group*>& path, const std::string& name) {
    if (!inCell(path)) return true;
    const std::string& holder = path.back()->type;
    switch (path.size()) {
      case 3:
        return name == "direction";
      case 4:
        if (holder == "timing")
          return name == "related_pin" || name == "timing_type" || name == "timing_sense" || name == "when";
        return name == "related_pin" || name == "when";
      case 5:
        return name == "index_1" || name == "index_2" || name == "index_3";
      default:
        return false;
    }
  };
  return filter;
}

namespace {

double percent(const Group& library, const char* name) {
  double value = library.requireNumber(name);
  if (value < 0 || value > 100) throw Error(std::string(name) + " = " + formatNumber(value) + " lies outside 0 to 100");
  return value;
}

std::vector<double> readIndex(const ComplexAttribute& attribute) {
  std::vector<std::vector<double>> rows = parseNumberRows(attribute);
  if (rows.size() != 1)
    throw Error("line " + std::to_string(attribute.line) + ": " + attribute.name + " holds more than one list");
  if (!ascending(rows[0]))
    throw Error("line " + std::to_string(attribute.line) + ": " + attribute.name + " is not ascending");
  return rows[0];
}

// Own index attributes first, then the template's
Grid readGrid(const Group& library, const Group& table) {
  Grid grid;
  grid.templateName = table.name();
  const Group* pattern = findTemplate(library, table);

  std::vector<double>* targets[] = {&grid.index1, &grid.index2, &grid.index3};
  const char* names[] = {"index_1", "index_2", "index_3"};
  for (int k = 0; k < 3; ++k) {
    const ComplexAttribute* own = table.findComplex(names[k]);
    if (!own && pattern) own = pattern->findComplex(names[k]);
    if (own) *targets[k] = readIndex(*own);
  }
  return grid;
}

std::vector<TableGrid> readTables(const Group& library, const Group& holder) {
  std::vector<TableGrid> tables;
  for (const Group& table : holder.groups) {
    for (const TableGrid& earlier : tables)
      if (earlier.table == table.type) throw Error("second " + table.describe() + " in " + holder.describe());
    tables.push_back({table.type, readGrid(library, table)});
  }
  return tables;
}

std::string optionalSimple(const Group& group, const char* name) {
  const Attribute* found = group.findSimple(name);
  return found ? found->value : std::string();
}

CellGrids readCell(const Group& library, const Group& cell, const std::string& request) {
  CellGrids grids;
  grids.name = request;
  grids.libertyName = cell.name();
  for (const Group* pin : cell.children("pin")) {
    if (pin->arguments.empty()) throw Error(pin->describe() + " has no name");
    const std::string& direction = pin->requireSimple("direction");
    for (const std::string& pinName : pin->arguments) {
      grids.pins.push_back({pinName, direction});

      for (const Group* timing : pin->children("timing")) {
        TimingGrids arc;
        arc.pin = pinName;
        arc.relatedPin = timing->requireSimple("related_pin");
        arc.timingType = optionalSimple(*timing, "timing_type");
        arc.timingSense = optionalSimple(*timing, "timing_sense");
        arc.when = optionalSimple(*timing, "when");
        arc.tables = readTables(library, *timing);
        grids.timing.push_back(std::move(arc));
      }

      for (const Group* power : pin->children("internal_power")) {
        PowerGrids arc;
        arc.pin = pinName;
        arc.relatedPin = optionalSimple(*power, "related_pin");
        arc.when = optionalSimple(*power, "when");
        arc.tables = readTables(library, *power);
        grids.power.push_back(std::move(arc));
      }
    }
  }
  return grids;
}

void readLibraryLevel(const Group& library, HeaderInfo& header) {
  header.libraryName = library.name();
  header.delayModel = library.requireSimple("delay_model");

  // Read thresholds
  header.inputThresholdRise = percent(library, "input_threshold_pct_rise");
  header.inputThresholdFall = percent(library, "input_threshold_pct_fall");
  header.outputThresholdRise = percent(library, "output_threshold_pct_rise");
  header.outputThresholdFall = percent(library, "output_threshold_pct_fall");
  header.slewLowerRise = percent(library, "slew_lower_threshold_pct_rise");
  header.slewLowerFall = percent(library, "slew_lower_threshold_pct_fall");
  header.slewUpperRise = percent(library, "slew_upper_threshold_pct_rise");
  header.slewUpperFall = percent(library, "slew_upper_threshold_pct_fall");
  if (!(header.slewLowerRise < header.slewUpperRise) || !(header.slewLowerFall < header.slewUpperFall))
    throw Error("slew lower thresholds must lie below the upper ones");
  header.slewDerate = library.requireNumber("slew_derate_from_library");
  if (!(header.slewDerate > 0)) throw Error("slew_derate_from_library must be positive");

  // Read units
  header.timeUnit = parseUnit(library.requireSimple("time_unit"), "s");
  header.voltageUnit = parseUnit(library.requireSimple("voltage_unit"), "V");
  header.currentUnit = parseUnit(library.requireSimple("current_unit"), "A");
  header.pullingResistanceUnit = parseUnit(library.requireSimple("pulling_resistance_unit"), "ohm");
  header.leakagePowerUnit = parseUnit(library.requireSimple("leakage_power_unit"), "W");
  const ComplexAttribute& load = library.requireComplex("capacitive_load_unit");
  if (load.values.size() != 2)
    throw Error("line " + std::to_string(load.line) + ": capacitive_load_unit needs a value and a unit");
  header.capacitiveLoadUnit = parseUnit(load.values[0] + load.values[1], "F");

  // Read nominal and operating conditions
  header.nomProcess = library.requireNumber("nom_process");
  header.nomVoltage = library.requireNumber("nom_voltage");
  header.nomTemperature = library.requireNumber("nom_temperature");
  header.defaultOperatingConditions = library.requireSimple("default_operating_conditions");
  const Group& conditions = library.requireChild("operating_conditions", header.defaultOperatingConditions);
  header.operatingConditions.name = conditions.name();
  header.operatingConditions.process = conditions.requireNumber("process");
  header.operatingConditions.voltage = conditions.requireNumber("voltage");
  header.operatingConditions.temperature = conditions.requireNumber("temperature");
  header.operatingConditions.treeType = conditions.requireSimple("tree_type");

  // Read voltage maps
  for (const ComplexAttribute* entry : library.complexAll("voltage_map")) {
    if (entry->values.size() != 2)
      throw Error("line " + std::to_string(entry->line) + ": voltage_map needs a name and a voltage");
    try {
      header.voltageMaps.push_back({entry->values[0], parseNumber(entry->values[1])});
    } catch (const Error& error) {
      throw Error("line " + std::to_string(entry->line) + ": voltage_map: " + error.what());
    }
  }
  if (header.voltageMaps.empty()) throw Error(library.describe() + " has no voltage_map");

  // Read the driver waveform, which the hdll kit lacks
  std::vector<const Group*> waveforms = library.children("normalized_driver_waveform");
  if (waveforms.empty()) return;
  if (waveforms.size() > 1)
    throw Error(library.describe() + " has " + std::to_string(waveforms.size()) +
                " normalized_driver_waveform groups where one is read");
  const Group& waveform = *waveforms.front();
  DriverWaveform& driver = header.driverWaveform;
  driver.templateName = waveform.name();
  const Group* pattern = findTemplate(library, waveform);
  if (!pattern) throw Error(waveform.describe() + " is scalar");
  driver.variable1 = pattern->requireSimple("variable_1");
  driver.variable2 = pattern->requireSimple("variable_2");
  driver.name = optionalSimple(waveform, "driver_waveform_name");
  driver.index1 = readIndex(waveform.requireComplex("index_1"));
  driver.index2 = readIndex(waveform.requireComplex("index_2"));
  driver.values = parseNumberRows(waveform.requireComplex("values"));
  bool shaped = driver.values.size() == driver.index1.size();
  for (const std::vector<double>& row : driver.values) shaped = shaped && row.size() == driver.index2.size();
  if (!shaped) throw Error(waveform.describe() + " values do not match index_1 by index_2");
}

// JSON access that names the missing key
const json::value& need(const json::object& object, const char* key) {
  const json::value* found = object.if_contains(key);
  if (!found) throw Error(std::string("header JSON lacks '") + key + "'");
  return *found;
}

const json::object& needObject(const json::object& object, const char* key) {
  const json::value& value = need(object, key);
  if (!value.is_object()) throw Error(std::string("header JSON '") + key + "' is not an object");
  return value.get_object();
}

const json::array& needArray(const json::object& object, const char* key) {
  const json::value& value = need(object, key);
  if (!value.is_array()) throw Error(std::string("header JSON '") + key + "' is not an array");
  return value.get_array();
}

std::string needString(const json::object& object, const char* key) {
  const json::value& value = need(object, key);
  if (!value.is_string()) throw Error(std::string("header JSON '") + key + "' is not a string");
  return std::string(value.get_string());
}

double asNumber(const json::value& value, const char* key) {
  if (value.is_double()) return value.get_double();
  if (value.is_int64()) return static_cast<double>(value.get_int64());
  if (value.is_uint64()) return static_cast<double>(value.get_uint64());
  throw Error(std::string("header JSON '") + key + "' is not a number");
}

double needNumber(const json::object& object, const char* key) { return asNumber(need(object, key), key); }

std::vector<double> needNumbers(const json::object& object, const char* key) {
  std::vector<double> numbers;
  for (const json::value& value : needArray(object, key)) numbers.push_back(asNumber(value, key));
  return numbers;
}

json::array numbersJson(const std::vector<double>& numbers) {
  json::array array;
  for (double value : numbers) array.emplace_back(value);
  return array;
}

json::object unitJson(const Unit& unit) { return {{"value", unit.value}, {"unit", unit.suffix}}; }

Unit unitFromJson(const json::object& object, const char* key) {
  const json::object& entry = needObject(object, key);
  return {needNumber(entry, "value"), needString(entry, "unit")};
}

json::object gridJson(const Grid& grid) {
  return {{"template", grid.templateName},
          {"index_1", numbersJson(grid.index1)},
          {"index_2", numbersJson(grid.index2)},
          {"index_3", numbersJson(grid.index3)}};
}

Grid gridFromJson(const json::object& object) {
  return {needString(object, "template"), needNumbers(object, "index_1"), needNumbers(object, "index_2"),
          needNumbers(object, "index_3")};
}

json::array tablesJson(const std::vector<TableGrid>& tables) {
  json::array array;
  for (const TableGrid& table : tables) {
    json::object entry = gridJson(table.grid);
    entry["table"] = table.table;
    array.push_back(std::move(entry));
  }
  return array;
}

std::vector<TableGrid> tablesFromJson(const json::object& object) {
  std::vector<TableGrid> tables;
  for (const json::value& value : needArray(object, "tables")) {
    if (!value.is_object()) throw Error("header JSON table entry is not an object");
    tables.push_back({needString(value.get_object(), "table"), gridFromJson(value.get_object())});
  }
  return tables;
}

const json::object& asObject(const json::value& value, const char* what) {
  if (!value.is_object()) throw Error(std::string("header JSON ") + what + " entry is not an object");
  return value.get_object();
}

const Grid* findGrid(const TimingGrids& arc, const std::string& table) {
  for (const TableGrid& entry : arc.tables)
    if (entry.table == table) return &entry.grid;
  return nullptr;
}

const Grid& pickGrid(const HeaderInfo& header, const std::string& cellName, const std::string& pin,
                     const std::string& relatedPin, const std::string& table, const std::string* timingType) {
  const CellGrids& cell = header.cell(cellName);
  const Grid* first = nullptr;
  std::string types;
  bool agree = true;
  for (const TimingGrids& arc : cell.timing) {
    if (arc.pin != pin || arc.relatedPin != relatedPin) continue;
    if (timingType && arc.timingType != *timingType) continue;
    const Grid* grid = findGrid(arc, table);
    if (!grid) continue;
    types += (types.empty() ? "" : ", ") + arc.timingType;
    if (!first)
      first = grid;
    else if (*grid != *first)
      agree = false;
  }
  std::string arcName = cellName + " " + relatedPin + " -> " + pin + " " + table;
  if (timingType) arcName += " (" + *timingType + ")";
  if (!first) throw Error("no " + arcName + " table in " + header.source);
  if (!agree) throw Error("arcs " + types + " of " + arcName + " have different grids in " + header.source);
  return *first;
}

}

bool Grid::operator==(const Grid& other) const {
  return templateName == other.templateName && index1 == other.index1 && index2 == other.index2 &&
         index3 == other.index3;
}

const CellGrids& HeaderInfo::cell(const std::string& name) const {
  for (const CellGrids& entry : cells)
    if (entry.name == name || entry.libertyName == name) return entry;
  throw Error("cell " + name + " was not read from " + source);
}

const Grid& HeaderInfo::gridFor(const std::string& cellName, const std::string& pin, const std::string& relatedPin,
                                const std::string& table) const {
  return pickGrid(*this, cellName, pin, relatedPin, table, nullptr);
}

const Grid& HeaderInfo::gridFor(const std::string& cellName, const std::string& pin, const std::string& relatedPin,
                                const std::string& table, const std::string& timingType) const {
  return pickGrid(*this, cellName, pin, relatedPin, table, &timingType);
}

const Grid& HeaderInfo::defaultGrid(const std::string& cellName) const {
  for (const TimingGrids& arc : cell(cellName).timing)
    if (const Grid* grid = findGrid(arc, "cell_rise")) return *grid;
  throw Error("cell " + cellName + " has no cell_rise table in " + source);
}

std::filesystem::path kitLiberty(const std::string& kit, const std::string& corner) {
  static const std::map<std::string, std::string> corners = {
      {"tt", "tt_025C_1v80"}, {"ss", "ss_n40C_1v44"}, {"ff", "ff_100C_1v95"}};

  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw Error("PDK_ROOT is not set");
  auto found = corners.find(corner);
  if (found == corners.end()) throw Error("unknown corner '" + corner + "' (tt, ss or ff)");

  std::filesystem::path path;
  if (kit == "sky130hd")
    path = std::filesystem::path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" /
           ("sky130_fd_sc_hd__" + found->second + ".lib");
  else if (kit == "sky130hdll")
    path = std::filesystem::path(root) / "sky130_fd_sc_hdll/nldm" / ("sky130_fd_sc_hdll__" + found->second + ".lib.gz");
  else
    throw Error("unknown kit '" + kit + "' (sky130hd or sky130hdll)");

  std::error_code code;
  if (!std::filesystem::is_regular_file(path, code)) throw Error("kit Liberty not found: " + path.string());
  return path;
}

HeaderInfo readKitHeader(const std::filesystem::path& liberty, const std::vector<std::string>& cells) {
  const ParseFilter filter = kitHeaderFilter(cells);
  const Group library = parseFile(liberty, &filter);

  HeaderInfo header;
  header.source = liberty.string();
  try {
    if (library.type != "library") throw Error("top group is " + library.describe() + ", not a library");
    readLibraryLevel(library, header);

    // Read requested cells
    std::vector<const Group*> found = library.children("cell");
    for (const std::string& request : cells) {
      auto match = std::find_if(found.begin(), found.end(),
                                [&](const Group* cell) { return matchesCell(cell->name(), request); });
      if (match == found.end()) throw Error("cell " + request + " not found");
      header.cells.push_back(readCell(library, **match, request));
    }
  } catch (const Error& error) {
    throw Error(liberty.string() + ": " + error.what());
  }
  return header;
}

void writeKitHeader(const std::filesystem::path& liberty, const std::vector<std::string>& cells,
                    const std::filesystem::path& out) {
  const std::string text = json::serialize(toJson(readKitHeader(liberty, cells))) + "\n";
  spice::writeText(out, text);
}

json::value toJson(const HeaderInfo& header) {
  json::object root;
  root["source"] = header.source;
  root["library"] = header.libraryName;
  root["delay_model"] = header.delayModel;

  root["input_threshold_pct_rise"] = header.inputThresholdRise;
  root["input_threshold_pct_fall"] = header.inputThresholdFall;
  root["output_threshold_pct_rise"] = header.outputThresholdRise;
  root["output_threshold_pct_fall"] = header.outputThresholdFall;
  root["slew_lower_threshold_pct_rise"] = header.slewLowerRise;
  root["slew_lower_threshold_pct_fall"] = header.slewLowerFall;
  root["slew_upper_threshold_pct_rise"] = header.slewUpperRise;
  root["slew_upper_threshold_pct_fall"] = header.slewUpperFall;
  root["slew_derate_from_library"] = header.slewDerate;

  root["time_unit"] = unitJson(header.timeUnit);
  root["voltage_unit"] = unitJson(header.voltageUnit);
  root["current_unit"] = unitJson(header.currentUnit);
  root["pulling_resistance_unit"] = unitJson(header.pullingResistanceUnit);
  root["leakage_power_unit"] = unitJson(header.leakagePowerUnit);
  root["capacitive_load_unit"] = unitJson(header.capacitiveLoadUnit);

  root["nom_process"] = header.nomProcess;
  root["nom_voltage"] = header.nomVoltage;
  root["nom_temperature"] = header.nomTemperature;
  root["default_operating_conditions"] = header.defaultOperatingConditions;
  const OperatingConditions& conditions = header.operatingConditions;
  root["operating_conditions"] = json::object{{"name", conditions.name},
                                              {"process", conditions.process},
                                              {"voltage", conditions.voltage},
                                              {"temperature", conditions.temperature},
                                              {"tree_type", conditions.treeType}};

  json::array maps;
  for (const VoltageMap& entry : header.voltageMaps)
    maps.push_back(json::object{{"name", entry.name}, {"voltage", entry.voltage}});
  root["voltage_map"] = std::move(maps);

  const DriverWaveform& driver = header.driverWaveform;
  json::array rows;
  for (const std::vector<double>& row : driver.values) rows.push_back(numbersJson(row));
  root["normalized_driver_waveform"] = json::object{{"template", driver.templateName},
                                                    {"variable_1", driver.variable1},
                                                    {"variable_2", driver.variable2},
                                                    {"driver_waveform_name", driver.name},
                                                    {"index_1", numbersJson(driver.index1)},
                                                    {"index_2", numbersJson(driver.index2)},
                                                    {"values", std::move(rows)}};

  json::array cells;
  for (const CellGrids& cell : header.cells) {
    json::array pins;
    for (const PinInfo& pin : cell.pins) pins.push_back(json::object{{"name", pin.name}, {"direction", pin.direction}});
    json::array timing;
    for (const TimingGrids& arc : cell.timing)
      timing.push_back(json::object{{"pin", arc.pin},
                                    {"related_pin", arc.relatedPin},
                                    {"timing_type", arc.timingType},
                                    {"timing_sense", arc.timingSense},
                                    {"when", arc.when},
                                    {"tables", tablesJson(arc.tables)}});
    json::array power;
    for (const PowerGrids& arc : cell.power)
      power.push_back(json::object{
          {"pin", arc.pin}, {"related_pin", arc.relatedPin}, {"when", arc.when}, {"tables", tablesJson(arc.tables)}});
    cells.push_back(json::object{{"name", cell.name},
                                 {"liberty_name", cell.libertyName},
                                 {"pins", std::move(pins)},
                                 {"timing", std::move(timing)},
                                 {"internal_power", std::move(power)}});
  }
  root["cells"] = std::move(cells);
  return root;
}

HeaderInfo headerFromJson(const json::value& value) {
  const json::object& root = asObject(value, "header");
  HeaderInfo header;
  header.source = needString(root, "source");
  header.libraryName = needString(root, "library");
  header.delayModel = needString(root, "delay_model");

  header.inputThresholdRise = needNumber(root, "input_threshold_pct_rise");
  header.inputThresholdFall = needNumber(root, "input_threshold_pct_fall");
  header.outputThresholdRise = needNumber(root, "output_threshold_pct_rise");
  header.outputThresholdFall = needNumber(root, "output_threshold_pct_fall");
  header.slewLowerRise = needNumber(root, "slew_lower_threshold_pct_rise");
  header.slewLowerFall = needNumber(root, "slew_lower_threshold_pct_fall");
  header.slewUpperRise = needNumber(root, "slew_upper_threshold_pct_rise");
  header.slewUpperFall = needNumber(root, "slew_upper_threshold_pct_fall");
  header.slewDerate = needNumber(root, "slew_derate_from_library");

  header.timeUnit = unitFromJson(root, "time_unit");
  header.voltageUnit = unitFromJson(root, "voltage_unit");
  header.currentUnit = unitFromJson(root, "current_unit");
  header.pullingResistanceUnit = unitFromJson(root, "pulling_resistance_unit");
  header.leakagePowerUnit = unitFromJson(root, "leakage_power_unit");
  header.capacitiveLoadUnit = unitFromJson(root, "capacitive_load_unit");

  header.nomProcess = needNumber(root, "nom_process");
  header.nomVoltage = needNumber(root, "nom_voltage");
  header.nomTemperature = needNumber(root, "nom_temperature");
  header.defaultOperatingConditions = needString(root, "default_operating_conditions");
  const json::object& conditions = needObject(root, "operating_conditions");
  header.operatingConditions = {needString(conditions, "name"), needNumber(conditions, "process"),
                                needNumber(conditions, "voltage"), needNumber(conditions, "temperature"),
                                needString(conditions, "tree_type")};

  for (const json::value& entry : needArray(root, "voltage_map")) {
    const json::object& map = asObject(entry, "voltage_map");
    header.voltageMaps.push_back({needString(map, "name"), needNumber(map, "voltage")});
  }

  const json::object& waveform = needObject(root, "normalized_driver_waveform");
  DriverWaveform& driver = header.driverWaveform;
  driver.templateName = needString(waveform, "template");
  driver.variable1 = needString(waveform, "variable_1");
  driver.variable2 = needString(waveform, "variable_2");
  driver.name = needString(waveform, "driver_waveform_name");
  driver.index1 = needNumbers(waveform, "index_1");
  driver.index2 = needNumbers(waveform, "index_2");
  for (const json::value& row : needArray(waveform, "values")) {
    if (!row.is_array()) throw Error("header JSON waveform row is not an array");
    std::vector<double> numbers;
    for (const json::value& number : row.get_array()) numbers.push_back(asNumber(number, "values"));
    driver.values.push_back(std::move(numbers));
  }

  for (const json::value& entry : needArray(root, "cells")) {
    const json::object& object = asObject(entry, "cell");
    CellGrids cell;
    cell.name = needString(object, "name");
    cell.libertyName = needString(object, "liberty_name");
    for (const json::value& pinValue : needArray(object, "pins")) {
      const json::object& pin = asObject(pinValue, "pin");
      cell.pins.push_back({needString(pin, "name"), needString(pin, "direction")});
    }
    for (const json::value& arcValue : needArray(object, "timing")) {
      const json::object& arc = asObject(arcValue, "timing");
      cell.timing.push_back({needString(arc, "pin"), needString(arc, "related_pin"), needString(arc, "timing_type"),
                             needString(arc, "timing_sense"), needString(arc, "when"), tablesFromJson(arc)});
    }
    for (const json::value& arcValue : needArray(object, "internal_power")) {
      const json::object& arc = asObject(arcValue, "internal_power");
      cell.power.push_back(
          {needString(arc, "pin"), needString(arc, "related_pin"), needString(arc, "when"), tablesFromJson(arc)});
    }
    header.cells.push_back(std::move(cell));
  }
  return header;
}

namespace {

struct TemplateKind {
  const char* name;
  const char* group;
  const char* variable1;
  const char* variable2;
};

const TemplateKind sizedKinds[] = {
    {"vorcc_delay", "lu_table_template", "input_net_transition", "total_output_net_capacitance"},
    {"vorcc_power", "power_lut_template", "input_transition_time", "total_output_net_capacitance"},
    {"vorcc_receiver_cap", "lu_table_template", "input_net_transition", nullptr},
    {"vorcc_power_input", "power_lut_template", "input_transition_time", nullptr},
    {"vorcc_constraint", "lu_table_template", "related_pin_transition", "constrained_pin_transition"},
    {"vorcc_pulse", "lu_table_template", "related_pin_transition", nullptr},
};

const std::regex sizedName("(vorcc_[a-z_]+?)_([1-9][0-9]*)(?:x([1-9][0-9]*))?");

std::string placeholderIndex(size_t size) {
  std::string text;
  for (size_t i = 1; i <= size; ++i) text += (i > 1 ? ", " : "") + std::to_string(i);
  return text;
}

}

std::string sizedTemplate(const std::string& kind, size_t index1, size_t index2) {
  if (index1 == 0) throw Error("template " + kind + " of an empty table");
  return kind + "_" + std::to_string(index1) + (index2 ? "x" + std::to_string(index2) : "");
}

std::vector<std::string> sizedTemplates(const std::vector<std::string>& cellTexts) {
  static const std::regex named("\\(\"(vorcc_[a-z_]+_[0-9]+(?:x[0-9]+)?)\"\\)");
  std::set<std::string> found;
  for (const std::string& text : cellTexts)
    for (auto match = std::sregex_iterator(text.begin(), text.end(), named); match != std::sregex_iterator(); ++match)
      found.insert((*match)[1]);
  return {found.begin(), found.end()};
}

std::string writeSizedTemplates(const std::vector<std::string>& templates) {
  std::string out;
  for (const std::string& name : templates) {
    std::smatch parts;
    if (!std::regex_match(name, parts, sizedName)) throw Error("template " + name + " names no sizes");
    const TemplateKind* kind = nullptr;
    for (const TemplateKind& candidate : sizedKinds)
      if (parts[1] == candidate.name) kind = &candidate;
    if (!kind) throw Error("template " + name + " is of no kind that vorcc writes");
    if ((kind->variable2 != nullptr) != parts[3].matched)
      throw Error("template " + name + " does not have the dimensions of " + kind->name);
    out += std::string("  ") + kind->group + " (" + name + ") {\n";
    out += std::string("    variable_1 : ") + kind->variable1 + ";\n";
    if (kind->variable2) out += std::string("    variable_2 : ") + kind->variable2 + ";\n";
    out += "    index_1 (\"" + placeholderIndex(std::stoul(parts[2])) + "\");\n";
    if (kind->variable2) out += "    index_2 (\"" + placeholderIndex(std::stoul(parts[3])) + "\");\n";
    out += "  }\n";
  }
  return out;
}

const char* const cOutRiseAttribute = "vorcc_c_out_rise";
const char* const cOutFallAttribute = "vorcc_c_out_fall";

std::string writeDefines() {
  return std::string("  define (") + cOutRiseAttribute + ", timing, float);\n  define (" + cOutFallAttribute +
         ", timing, float);\n";
}

std::string writeLibraryHeader(const HeaderInfo& header, const std::string& libraryName,
                               const std::vector<std::string>& templates) {
  std::string out;
  auto line = [&out](const std::string& text) { out += text + "\n"; };
  auto simple = [&line](const std::string& indent, const std::string& name, const std::string& value) {
    line(indent + name + " : " + value + ";");
  };

  line("library (" + quote(libraryName) + ") {");
  line("  technology (\"cmos\");");
  simple("  ", "delay_model", header.delayModel);

  // Write units
  simple("  ", "time_unit", quote(header.timeUnit.text()));
  simple("  ", "voltage_unit", quote(header.voltageUnit.text()));
  simple("  ", "current_unit", quote(header.currentUnit.text()));
  simple("  ", "pulling_resistance_unit", quote(header.pullingResistanceUnit.text()));
  simple("  ", "leakage_power_unit", quote(header.leakagePowerUnit.text()));
  line("  capacitive_load_unit (" + formatNumber(header.capacitiveLoadUnit.value) + ", " +
       quote(header.capacitiveLoadUnit.suffix) + ");");

  // Write thresholds
  simple("  ", "input_threshold_pct_rise", formatNumber(header.inputThresholdRise));
  simple("  ", "input_threshold_pct_fall", formatNumber(header.inputThresholdFall));
  simple("  ", "output_threshold_pct_rise", formatNumber(header.outputThresholdRise));
  simple("  ", "output_threshold_pct_fall", formatNumber(header.outputThresholdFall));
  simple("  ", "slew_lower_threshold_pct_rise", formatNumber(header.slewLowerRise));
  simple("  ", "slew_lower_threshold_pct_fall", formatNumber(header.slewLowerFall));
  simple("  ", "slew_upper_threshold_pct_rise", formatNumber(header.slewUpperRise));
  simple("  ", "slew_upper_threshold_pct_fall", formatNumber(header.slewUpperFall));
  simple("  ", "slew_derate_from_library", formatNumber(header.slewDerate));

  // Write operating point
  simple("  ", "nom_process", formatNumber(header.nomProcess));
  simple("  ", "nom_voltage", formatNumber(header.nomVoltage));
  simple("  ", "nom_temperature", formatNumber(header.nomTemperature));
  const OperatingConditions& conditions = header.operatingConditions;
  line("  operating_conditions (" + quote(conditions.name) + ") {");
  simple("    ", "process", formatNumber(conditions.process));
  simple("    ", "voltage", formatNumber(conditions.voltage));
  simple("    ", "temperature", formatNumber(conditions.temperature));
  simple("    ", "tree_type", quote(conditions.treeType));
  line("  }");
  simple("  ", "default_operating_conditions", quote(header.defaultOperatingConditions));

  // Write supplies, adding VDD unless the kit gives it at the same voltage
  const double supply = header.operatingConditions.voltage;
  bool haveVdd = false;
  for (const VoltageMap& entry : header.voltageMaps) {
    if (entry.name == "VDD" && entry.voltage != supply)
      throw Error("kit voltage_map VDD is " + formatNumber(entry.voltage) + " V, the operating conditions give " +
                  formatNumber(supply) + " V");
    haveVdd = haveVdd || entry.name == "VDD";
    line("  voltage_map (" + quote(entry.name) + ", " + formatNumber(entry.voltage) + ");");
  }
  if (!haveVdd) {
    line("  /* OpenSTA's CCS delay calculators (ccs_ceff, prima) look the supply up as VDD and stop without it */");
    line("  voltage_map (\"VDD\", " + formatNumber(supply) + ");");
  }

  // Write driver waveform
  const DriverWaveform& driver = header.driverWaveform;
  if (!driver.templateName.empty()) {
    line("  lu_table_template (" + quote(driver.templateName) + ") {");
    simple("    ", "variable_1", driver.variable1);
    simple("    ", "variable_2", driver.variable2);
    line("    index_1 (\"1, 2\");");
    line("    index_2 (\"1, 2\");");
    line("  }");
    line("  normalized_driver_waveform (" + quote(driver.templateName) + ") {");
    if (!driver.name.empty()) simple("    ", "driver_waveform_name", quote(driver.name));
    line("    index_1 (\"" + formatList(driver.index1) + "\");");
    line("    index_2 (\"" + formatList(driver.index2) + "\");");
    std::string rows;
    for (size_t i = 0; i < driver.values.size(); ++i)
      rows += (i ? ", \\\n      \"" : "\"") + formatList(driver.values[i]) + "\"";
    line("    values (" + rows + ");");
    line("  }");
  }

  // Declare the timing groups' own attributes
  out += writeDefines();

  // Write templates for the cell writer
  line("  lu_table_template (vorcc_delay) {");
  simple("    ", "variable_1", "input_net_transition");
  simple("    ", "variable_2", "total_output_net_capacitance");
  line("    index_1 (\"1, 2\");");
  line("    index_2 (\"1, 2\");");
  line("  }");
  line("  power_lut_template (vorcc_power) {");
  simple("    ", "variable_1", "input_transition_time");
  simple("    ", "variable_2", "total_output_net_capacitance");
  line("    index_1 (\"1, 2\");");
  line("    index_2 (\"1, 2\");");
  line("  }");
  line("  power_lut_template (vorcc_power_input) {");
  simple("    ", "variable_1", "input_transition_time");
  line("    index_1 (\"1, 2\");");
  line("  }");
  line("  lu_table_template (vorcc_constraint) {");
  simple("    ", "variable_1", "related_pin_transition");
  simple("    ", "variable_2", "constrained_pin_transition");
  line("    index_1 (\"1, 2\");");
  line("    index_2 (\"1, 2\");");
  line("  }");
  line("  lu_table_template (vorcc_pulse) {");
  simple("    ", "variable_1", "related_pin_transition");
  line("    index_1 (\"1, 2\");");
  line("  }");
  line("  lu_table_template (vorcc_receiver_cap) {");
  simple("    ", "variable_1", "input_net_transition");
  line("    index_1 (\"1, 2\");");
  line("  }");
  line("  output_current_template (vorcc_output_current) {");
  simple("    ", "variable_1", "input_net_transition");
  simple("    ", "variable_2", "total_output_net_capacitance");
  simple("    ", "variable_3", "time");
  line("  }");
  return out + writeSizedTemplates(templates);
}

}

namespace vorcc::liberty {

namespace {

bool commentLine(const std::string& line) {
  size_t first = line.find_first_not_of(" \t\r");
  size_t last = line.find_last_not_of(" \t\r");
  return first != std::string::npos && line.compare(first, 2, "/*") == 0 && last >= first + 3 &&
         line.compare(last - 1, 2, "*/") == 0;
}

// Start of the line at 'at', moved up over the comment lines just above it
size_t startWithComments(const std::string& text, size_t at) {
  size_t newline = text.rfind('\n', at);
  size_t start = newline == std::string::npos ? 0 : newline + 1;
  while (start > 0) {
    size_t before = start >= 2 ? text.rfind('\n', start - 2) : std::string::npos;
    size_t above = before == std::string::npos ? 0 : before + 1;
    if (!commentLine(text.substr(above, start - 1 - above))) break;
    start = above;
  }
  return start;
}

}

std::vector<std::string> cellGroups(const std::string& text, const std::string& where) {
  std::vector<std::string> groups;
  int depth = 0;
  bool library = false, closed = false;
  size_t cellStart = std::string::npos;
  const size_t size = text.size();
  for (size_t i = 0; i < size;) {
    char c = text[i];
    if (c == '/' && i + 1 < size && text[i + 1] == '*') {
      size_t end = text.find("*/", i + 2);
      if (end == std::string::npos) throw Error(where + ": a comment is not closed");
      i = end + 2;
    } else if (c == '/' && i + 1 < size && text[i + 1] == '/') {
      i = text.find('\n', i);
      if (i == std::string::npos) i = size;
    } else if (c == '"') {
      size_t end = i + 1;
      while (end < size && text[end] != '"') end += text[end] == '\\' ? 2 : 1;
      if (end >= size) throw Error(where + ": a string is not closed");
      i = end + 1;
    } else if (c == '{') {
      ++depth;
      ++i;
    } else if (c == '}') {
      if (depth == 0) throw Error(where + ": a closing brace outside every group");
      --depth;
      ++i;
      if (depth == 1 && cellStart != std::string::npos) {
        size_t end = text.find('\n', i);
        end = end == std::string::npos ? size : end + 1;
        groups.push_back(text.substr(cellStart, end - cellStart));
        cellStart = std::string::npos;
      }
      if (depth == 0) closed = true;
    } else if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
      size_t end = i;
      while (end < size && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_')) ++end;
      std::string word = text.substr(i, end - i);
      if (depth == 0) {
        if (word != "library") throw Error(where + ": '" + word + "' stands outside the library group");
        if (library) throw Error(where + ": more than one library group");
        library = true;
      } else if (depth == 1 && word == "cell") {
        size_t next = text.find_first_not_of(" \t", end);
        if (next != std::string::npos && text[next] == '(') cellStart = startWithComments(text, i);
      }
      i = end;
    } else {
      ++i;
    }
  }
  if (!library) throw Error(where + ": no library group");
  if (depth != 0 || !closed) throw Error(where + ": the library group is not closed");
  if (groups.empty()) throw Error(where + ": no cell group");
  return groups;
}

std::string writeCellLibrary(const HeaderInfo& header, const std::string& cellName, const std::string& cellText) {
  return "/* generated by vorcc characterise from " + header.source + ", one cell that make merges into a library */\n" +
         writeLibraryHeader(header, cellName + "__" + header.defaultOperatingConditions, sizedTemplates({cellText})) +
         cellText + "}\n";
}

std::string writeMergedLibrary(const HeaderInfo& header, const std::string& libraryName,
                               const std::vector<std::pair<std::string, std::string>>& files) {
  std::vector<std::string> cells;
  for (const auto& [where, text] : files)
    for (auto& group : cellGroups(text, where)) cells.push_back(std::move(group));
  std::string out = "/* generated by vorcc merge from " + header.source + " and the cell files */\n" +
                    writeLibraryHeader(header, libraryName, sizedTemplates(cells));
  for (const auto& cell : cells) out += cell;
  return out + "}\n";
}

}
