// Kit library header and grids
#pragma once
#include <boost/json.hpp>

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "liberty/parser.h"
#include "liberty/units.h"

namespace vorcc::liberty {

struct OperatingConditions {
  std::string name;
  double process = 0;
  double voltage = 0;
  double temperature = 0;
  std::string treeType;
};

struct VoltageMap {
  std::string name;
  double voltage = 0;
};

// Empty templateName when the library has no normalized_driver_waveform
struct DriverWaveform {
  std::string templateName;
  std::string variable1;
  std::string variable2;
  std::string name;
  std::vector<double> index1;
  std::vector<double> index2;
  std::vector<std::vector<double>> values;
};

// index1 holds input slews (time_unit), index2 loads (capacitive_load_unit)
// for delay tables and the constrained pin's slew for constraint tables
struct Grid {
  std::string templateName;
  std::vector<double> index1;
  std::vector<double> index2;
  std::vector<double> index3;

  bool operator==(const Grid& other) const;
  bool operator!=(const Grid& other) const { return !(*this == other); }
};

struct TableGrid {
  std::string table;
  Grid grid;
};

struct TimingGrids {
  std::string pin;
  std::string relatedPin;
  std::string timingType;
  std::string timingSense;
  std::string when;
  std::vector<TableGrid> tables;
};

struct PowerGrids {
  std::string pin;
  std::string relatedPin;
  std::string when;
  std::vector<TableGrid> tables;
};

struct PinInfo {
  std::string name;
  std::string direction;
};

struct CellGrids {
  std::string name;
  std::string libertyName;
  std::vector<PinInfo> pins;
  std::vector<TimingGrids> timing;
  std::vector<PowerGrids> power;
};

struct HeaderInfo {
  std::string source;
  std::string libraryName;
  std::string delayModel;

  double inputThresholdRise = 0;
  double inputThresholdFall = 0;
  double outputThresholdRise = 0;
  double outputThresholdFall = 0;
  double slewLowerRise = 0;
  double slewLowerFall = 0;
  double slewUpperRise = 0;
  double slewUpperFall = 0;
  double slewDerate = 0;

  Unit timeUnit;
  Unit voltageUnit;
  Unit currentUnit;
  Unit pullingResistanceUnit;
  Unit leakagePowerUnit;
  Unit capacitiveLoadUnit;

  double nomProcess = 0;
  double nomVoltage = 0;
  double nomTemperature = 0;
  std::string defaultOperatingConditions;
  OperatingConditions operatingConditions;
  std::vector<VoltageMap> voltageMaps;
  DriverWaveform driverWaveform;

  std::vector<CellGrids> cells;

  // Cells are found by their short name (a221oi_1) or their Liberty name
  const CellGrids& cell(const std::string& name) const;

  // Throws when no arc matches, or when matching arcs disagree on the grid
  const Grid& gridFor(const std::string& cell, const std::string& pin, const std::string& relatedPin,
                      const std::string& table) const;
  const Grid& gridFor(const std::string& cell, const std::string& pin, const std::string& relatedPin,
                      const std::string& table, const std::string& timingType) const;

  // Grid of the first cell_rise table of the cell
  const Grid& defaultGrid(const std::string& cell) const;
};

// Shipped Liberty of a kit (sky130hd, sky130hdll) at a corner (tt, ss, ff) under $PDK_ROOT
std::filesystem::path kitLiberty(const std::string& kit, const std::string& corner);

// Keeps the library level whole and, in the requested cells, only pins with
// their direction, arcs with their pins, types and when, and index attributes
ParseFilter kitHeaderFilter(const std::vector<std::string>& cells);

HeaderInfo readKitHeader(const std::filesystem::path& liberty, const std::vector<std::string>& cells);

// Reads the kit header and writes it as JSON, leaving out untouched when the read fails
void writeKitHeader(const std::filesystem::path& liberty, const std::vector<std::string>& cells,
                    const std::filesystem::path& out);

boost::json::value toJson(const HeaderInfo& header);
HeaderInfo headerFromJson(const boost::json::value& json);

// Template of a table with the given index sizes, such as vorcc_delay_9x7 or
// vorcc_receiver_cap_9 (index2 0 for a one-dimensional table). Every table
// names the template of its own sizes, because ABC's Liberty reader stops
// on a table whose index sizes differ from its template's.
std::string sizedTemplate(const std::string& kind, size_t index1, size_t index2 = 0);

// Sized templates that the cell texts name, sorted and each once
std::vector<std::string> sizedTemplates(const std::vector<std::string>& cellTexts);

// Timing group attributes of the library's own, C_out by output edge (pF),
// and the define statements that declare them
extern const char* const cOutRiseAttribute;
extern const char* const cOutFallAttribute;
std::string writeDefines();

// Template groups of the given sized templates
std::string writeSizedTemplates(const std::vector<std::string>& templates);

// Library opening up to the first cell, without the closing brace. Beside the
// kit's voltage maps it holds VDD at the operating conditions' voltage, and
// beside the unsized templates the sized templates that the cells name.
std::string writeLibraryHeader(const HeaderInfo& header, const std::string& libraryName,
                               const std::vector<std::string>& templates = {});

// Top-level cell groups of a library's text, each from the start of its line,
// with the comment lines just above it, to the end of its closing brace's
// line; fails on a text that is not one closed library group with a cell
std::vector<std::string> cellGroups(const std::string& text, const std::string& where);

// A library of one cell, named after the cell and the operating conditions,
// with the sized templates that the cell names
std::string writeCellLibrary(const HeaderInfo& header, const std::string& cellName, const std::string& cellText);

// One library of the cell groups of every file (where and text), in order
std::string writeMergedLibrary(const HeaderInfo& header, const std::string& libraryName,
                               const std::vector<std::pair<std::string, std::string>>& files);

}
