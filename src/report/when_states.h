// Side states against the kit
#pragma once
#include <boost/json.hpp>

#include <array>
#include <filesystem>
#include <string>
#include <vector>

#include "liberty/reader.h"
#include "liberty/table_model.h"

namespace vorcc::report {

// Delay and slew tables in the page's column order
inline constexpr std::array<const char*, 4> whenStateTables{"cell_rise", "rise_transition", "cell_fall",
                                                            "fall_transition"};

// Reads the named cells of a kit library, whose other cells may hold tables
// that the reader refuses (the scalar three-state tables of ebufn)
liberty::LibraryModel readKitCells(const std::filesystem::path& file, const std::vector<std::string>& cells);

// |own - kit| / kit in percent at every point of the kit's grid. The own table
// is looked up there, so it can hold extra points, but it must span the kit's grid.
std::vector<double> errorsAtKitPoints(const liberty::Table2& own, const liberty::Table2& kit);

struct GroupErrors {
  std::string group;                // "default" or the state's when
  std::array<double, 4> medians{};  // percent, in whenStateTables order
  double overall = 0;               // percent, over the four tables' entries together
};

// Smallest overall median; on a tie, the when that sorts first
size_t closestState(const std::vector<GroupErrors>& states);

struct ArcStates {
  std::string pin, output, sense;
  GroupErrors defaults;
  std::vector<GroupErrors> states;
  size_t closest = 0;
};

struct CellStates {
  std::string cell;
  std::string failure;  // empty when the characterisation passed
  std::vector<ArcStates> arcs;
};

// Compares a result file's default and per-state tables with the kit's
// unconditional timing groups; a missing arc, table or key fails. A cell whose
// characterisation failed is compared all the same and keeps its failure.
CellStates compareWithKit(const boost::json::object& result, const liberty::CellModel& kit);

// A result file or run.json; a missing file or garbled JSON fails
boost::json::object readJsonObject(const std::filesystem::path& file);

// Markdown page; run is run.json of the characterisation run
std::string whenStatesReport(const boost::json::object& run, const std::string& kitName,
                             const std::vector<CellStates>& cells);

}
