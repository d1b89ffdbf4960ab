// Side states against the kit
#include "report/when_states.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

#include "common/error.h"
#include "liberty/parser.h"
#include "report/report.h"
#include "spice/hash.h"

namespace vorcc::report {

static std::string shortNumber(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return buffer;
}

// JSON fields that name what is missing
static const boost::json::value& field(const boost::json::object& object, const char* key, const std::string& where) {
  auto found = object.find(key);
  if (found == object.end()) throw Error(where + ": no " + key);
  return found->value();
}

static const boost::json::array& listField(const boost::json::object& object, const char* key,
                                           const std::string& where) {
  const auto& value = field(object, key, where);
  if (!value.is_array()) throw Error(where + ": " + key + " is not a list");
  return value.get_array();
}

static std::string textField(const boost::json::object& object, const char* key, const std::string& where) {
  const auto& value = field(object, key, where);
  if (!value.is_string()) throw Error(where + ": " + key + " is not a string");
  return std::string(value.get_string());
}

static std::vector<double> numberList(const boost::json::value& value, const std::string& where) {
  if (!value.is_array()) throw Error(where + " is not a list of numbers");
  std::vector<double> numbers;
  for (const auto& item : value.get_array()) {
    if (!item.is_number()) throw Error(where + " holds an entry that is not a number");
    numbers.push_back(item.to_number<double>());
  }
  return numbers;
}

static liberty::Table2 ownTable(const boost::json::object& tables, const char* name, const std::vector<double>& slews,
                                const std::vector<double>& loads, const std::string& where) {
  liberty::Table2 table{slews, loads, {}};
  for (const auto& row : listField(tables, name, where)) table.values.push_back(numberList(row, where + " " + name));
  try {
    table.check();
  } catch (const Error& error) {
    throw Error(where + " " + name + ": " + error.what());
  }
  return table;
}

liberty::LibraryModel readKitCells(const std::filesystem::path& file, const std::vector<std::string>& cells) {
  return liberty::readLibrary(file, cells);
}

static const std::optional<liberty::Table2>& kitTable(const liberty::TimingArc& arc, const std::string& name) {
  if (name == "cell_rise") return arc.cellRise;
  if (name == "rise_transition") return arc.riseTransition;
  if (name == "cell_fall") return arc.cellFall;
  if (name == "fall_transition") return arc.fallTransition;
  throw Error("no timing table named " + name);
}

static const liberty::TimingArc& kitArc(const liberty::CellModel& kit, const ArcStates& arc, const std::string& where) {
  const liberty::TimingArc* chosen = nullptr;
  for (const auto& candidate : kit.arcs) {
    if (candidate.pin != arc.output || candidate.relatedPin != arc.pin || candidate.timingSense != arc.sense) continue;
    if (!candidate.when.empty() || candidate.timingType != "combinational") continue;
    if (chosen) throw Error("the kit has more than one unconditional timing group for " + where);
    chosen = &candidate;
  }
  if (!chosen) throw Error("the kit has no unconditional combinational timing group for " + where);
  return *chosen;
}

std::vector<double> errorsAtKitPoints(const liberty::Table2& own, const liberty::Table2& kit) {
  own.check();
  kit.check();

  // Refuse kit points past the own grid, where lookup would extrapolate
  auto spans = [](const std::vector<double>& axis, double x) {
    double slack = 1e-9 * std::max(std::fabs(axis.front()), std::fabs(axis.back()));
    return x >= axis.front() - slack && x <= axis.back() + slack;
  };

  std::vector<double> errors;
  for (size_t i = 0; i < kit.index1.size(); ++i)
    for (size_t j = 0; j < kit.index2.size(); ++j) {
      double slew = kit.index1[i], load = kit.index2[j], reference = kit.values[i][j];
      std::string at = "slew " + shortNumber(slew) + " ns, load " + shortNumber(load) + " pF";
      if (!spans(own.index1, slew) || !spans(own.index2, load))
        throw Error("the kit point at " + at + " lies outside the vorcc grid");
      if (!(reference > 0)) throw Error("the kit value at " + at + " is " + shortNumber(reference) + ", not positive");
      errors.push_back(std::fabs(own.lookup(slew, load) - reference) / reference * 100);
    }
  return errors;
}

size_t closestState(const std::vector<GroupErrors>& states) {
  if (states.empty()) throw Error("no side states to choose from");
  size_t best = 0;
  for (size_t k = 1; k < states.size(); ++k) {
    const GroupErrors& candidate = states[k];
    const GroupErrors& held = states[best];
    if (candidate.overall < held.overall || (candidate.overall == held.overall && candidate.group < held.group))
      best = k;
  }
  return best;
}

CellStates compareWithKit(const boost::json::object& result, const liberty::CellModel& kit) {
  CellStates cell;
  cell.cell = textField(result, "cell", "result file");
  if (cell.cell != kit.name) throw Error("the result file of " + cell.cell + " is compared with kit cell " + kit.name);
  std::string status = textField(result, "status", cell.cell);
  if (status == "fail") cell.failure = textField(result, "failure", cell.cell);
  else if (status != "pass") throw Error(cell.cell + ": status " + status + " is neither pass nor fail");
  const auto& arcs = listField(result, "arcs", cell.cell);
  if (arcs.empty()) throw Error(cell.cell + ": the result file holds no arcs");

  for (const auto& value : arcs) {
    if (!value.is_object()) throw Error(cell.cell + ": an arc item is not an object");
    const auto& item = value.get_object();
    ArcStates arc;
    arc.pin = textField(item, "pin", cell.cell + " arc");
    arc.output = textField(item, "output", cell.cell + " arc");
    arc.sense = textField(item, "sense", cell.cell + " arc");
    std::string where = cell.cell + " " + arc.pin + " to " + arc.output + " (" + arc.sense + ")";

    // Find the kit's four tables
    const liberty::TimingArc& reference = kitArc(kit, arc, where);
    std::array<const liberty::Table2*, 4> kitTables{};
    for (size_t k = 0; k < whenStateTables.size(); ++k) {
      const auto& table = kitTable(reference, whenStateTables[k]);
      if (!table) throw Error("the kit has no " + std::string(whenStateTables[k]) + " for " + where);
      kitTables[k] = &*table;
    }

    // Compare one group's tables at the kit's points
    auto slews = numberList(field(item, "index_1", where), where + " index_1");
    auto loads = numberList(field(item, "index_2", where), where + " index_2");
    auto compare = [&](const boost::json::object& tables, const std::string& group, const std::string& at) {
      GroupErrors errors;
      errors.group = group;
      std::vector<double> entries;
      for (size_t k = 0; k < whenStateTables.size(); ++k) {
        auto own = ownTable(tables, whenStateTables[k], slews, loads, at);
        std::vector<double> tableErrors;
        try {
          tableErrors = errorsAtKitPoints(own, *kitTables[k]);
        } catch (const Error& error) {
          throw Error(at + " " + whenStateTables[k] + ": " + error.what());
        }
        errors.medians[k] = median(tableErrors);
        entries.insert(entries.end(), tableErrors.begin(), tableErrors.end());
      }
      errors.overall = median(entries);
      return errors;
    };

    arc.defaults = compare(item, "default", where + " default group");
    const auto& states = listField(item, "state_tables", where);
    if (states.empty()) throw Error(where + ": no state tables");
    for (const auto& state : states) {
      if (!state.is_object()) throw Error(where + ": a state_tables item is not an object");
      std::string when = textField(state.get_object(), "when", where + " state");
      arc.states.push_back(compare(state.get_object(), when, where + " when " + when));
    }
    arc.closest = closestState(arc.states);
    cell.arcs.push_back(std::move(arc));
  }
  return cell;
}

boost::json::object readJsonObject(const std::filesystem::path& file) {
  std::string text = spice::readText(file);
  boost::json::value value;
  try {
    value = boost::json::parse(text);
  } catch (const std::exception& error) {
    throw Error("unreadable JSON in " + file.string() + ": " + error.what());
  }
  if (!value.is_object()) throw Error(file.string() + " does not hold a JSON object");
  return value.get_object();
}

std::string whenStatesReport(const boost::json::object& run, const std::string& kitName,
                             const std::vector<CellStates>& cells) {
  if (cells.empty()) throw Error("when-states: no cells");
  std::ostringstream out;
  out << "# Side states against the kit\n\n";
  out << "This page is written by `vorcc report when-states`. The characterisation run is commit "
      << textField(run, "commit", "run.json") << ", " << textField(run, "date", "run.json") << ", `"
      << textField(run, "command", "run.json") << "`. The kit library is " << kitName << ".\n\n";

  out << "For every arc, vorcc writes a default timing group, in which each entry is the slowest sensitising side "
         "state, and it also keeps the tables of each side state alone. This page compares both with the kit's "
         "unconditional timing group of the same pin, output and timing sense. The vorcc table is looked up "
         "bilinearly at every point of the kit's grid, and the error there is |vorcc − kit| / kit. Each figure is "
         "the median of these errors over the kit's grid, in percent.\n\n";
  out << "The second table of each cell names the closest state, whose four tables give the smallest median over "
         "all their entries together. It shows you which side state lies closest to the kit's tables. When two "
         "states give the same median, the one whose when sorts first is named.\n\n";
  out << "A cell is judged on its default groups only. It is admitted to the library when signoff's kit median over "
         "them is 10% or less. The per-state figures are a measurement for the record and do not count toward "
         "that rule.\n";

  for (const auto& cell : cells) {
    out << "\n## " << cell.cell << "\n\n";
    if (!cell.failure.empty())
      out << "The characterisation of this cell failed, so it is not in the library. The result file gives the "
             "reason as follows.\n\n> " << cell.failure << "\n\nIts tables are compared as the run left them.\n\n";
    out << "| arc | sense | group |";
    for (const char* name : whenStateTables) out << " " << name << " (%) |";
    out << "\n|---|---|---|---|---|---|---|\n";
    for (const auto& arc : cell.arcs) {
      auto row = [&](const GroupErrors& group) {
        out << "| " << arc.pin << " to " << arc.output << " | " << arc.sense << " | " << group.group << " |";
        for (double value : group.medians) out << " " << fixed(value, 2) << " |";
        out << "\n";
      };
      row(arc.defaults);
      for (const auto& state : arc.states) row(state);
    }

    out << "\n| arc | sense | closest state | its median (%) | default median (%) |\n|---|---|---|---|---|\n";
    for (const auto& arc : cell.arcs) {
      const GroupErrors& closest = arc.states.at(arc.closest);
      out << "| " << arc.pin << " to " << arc.output << " | " << arc.sense << " | " << closest.group << " | "
          << fixed(closest.overall, 2) << " | " << fixed(arc.defaults.overall, 2) << " |\n";
    }
  }
  return out.str();
}

}
