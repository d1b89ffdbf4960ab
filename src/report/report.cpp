// Short Markdown reports
#include "report/report.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <regex>
#include <sstream>

#include "common/error.h"

namespace vorcc::report {

std::vector<std::string> splitCsv(std::string line) {
  if (!line.empty() && line.back() == '\r') line.pop_back();
  std::vector<std::string> fields;
  std::string field;
  std::istringstream in(line);
  while (std::getline(in, field, ',')) fields.push_back(field);
  if (!line.empty() && line.back() == ',') fields.push_back("");
  return fields;
}

double csvNumber(const std::string& text, const std::string& where) {
  const char* begin = text.c_str();
  char* end = nullptr;
  double value = std::strtod(begin, &end);
  if (end == begin || *end != '\0' || !std::isfinite(value)) throw Error(where + ": unparsed number '" + text + "'");
  return value;
}

std::vector<ReferenceRow> readReference(const std::string& csvText, bool needTimingType) {
  std::istringstream lines(csvText);
  std::string line;
  if (!std::getline(lines, line)) throw Error("reference: empty file");
  auto header = splitCsv(line);
  auto column = [&](const std::string& name) {
    auto found = std::find(header.begin(), header.end(), name);
    if (found == header.end()) throw Error("reference: no column " + name);
    return size_t(found - header.begin());
  };
  size_t cell = column("cell"), arc = column("arc"), table = column("table"), own = column("own_ps"),
         kit = column("kit_ps");
  bool typed = needTimingType || std::find(header.begin(), header.end(), "timing_type") != header.end();
  size_t timingType = typed ? column("timing_type") : 0;
  std::vector<ReferenceRow> rows;
  for (size_t lineNumber = 2; std::getline(lines, line); ++lineNumber) {
    if (line.empty() || line == "\r") continue;
    auto fields = splitCsv(line);
    std::string where = "reference line " + std::to_string(lineNumber);
    if (fields.size() != header.size()) throw Error(where + ": expected " + std::to_string(header.size()) + " fields");
    rows.push_back({fields[cell], fields[arc], fields[table], csvNumber(fields[own], where),
                    csvNumber(fields[kit], where), ""});
    // Accept a negative hold or recovery constraint, never a zero divisor
    const auto& row = rows.back();
    bool constraint = row.table == "rise_constraint" || row.table == "fall_constraint";
    if (row.kit == 0 || (!constraint && row.kit < 0))
      throw Error(where + ": kit value " + fields[kit] + " of " + row.table + " is " +
                  (constraint ? "zero" : "not positive"));
    if (typed) rows.back().timingType = fields[timingType];
  }
  if (rows.empty()) throw Error("reference: no rows");
  return rows;
}

double median(std::vector<double> values) {
  if (values.empty()) throw Error("median of no values");
  std::sort(values.begin(), values.end());
  size_t n = values.size();
  return n % 2 ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
}

std::map<std::string, double> kitMedianByCell(const std::vector<ReferenceRow>& rows) {
  std::map<std::string, std::vector<double>> errors;
  for (const auto& row : rows)
    if (row.arc.find('@') == std::string::npos && row.table != "rise_constraint" && row.table != "fall_constraint")
      errors[row.cell].push_back(std::fabs(row.own - row.kit) / row.kit * 100);
  std::map<std::string, double> out;
  for (auto& [cell, values] : errors) out[cell] = median(values);
  return out;
}

double ArcError::errorPs() const {
  if (delay) return std::fabs(tablePs - highPs);
  if (tablePs < lowPs) return lowPs - tablePs;
  if (tablePs > highPs) return tablePs - highPs;
  return 0;
}

double ArcError::errorPct() const { return errorPs() / std::fabs(delay || tablePs > highPs ? highPs : lowPs) * 100; }

std::vector<ArcError> readArcErrors(const boost::json::value& report) {
  const auto& checks = report.at("checks").as_object();
  if (!checks.contains("arcs")) throw Error("signoff report has no arcs check");
  std::vector<ArcError> out;
  for (const auto& item : checks.at("arcs").at("items").as_array()) {
    const auto& object = item.as_object();
    if (!object.contains("table_ps")) continue;
    const auto& ngspice = object.at("ngspice_ps").as_array();
    if (ngspice.empty()) throw Error("arcs item without an ngspice value");
    ArcError error;
    error.item = std::string(object.at("name").as_string());
    error.tablePs = object.at("table_ps").to_number<double>();
    error.lowPs = error.highPs = ngspice[0].to_number<double>();
    for (const auto& value : ngspice) {
      error.lowPs = std::min(error.lowPs, value.to_number<double>());
      error.highPs = std::max(error.highPs, value.to_number<double>());
    }
    if (error.item.find("/delay/") != std::string::npos) error.delay = true;
    else if (error.item.find("/slew/") == std::string::npos) throw Error("arcs item " + error.item + " is neither delay nor slew");
    out.push_back(error);
  }
  if (out.empty()) throw Error("signoff arcs check has no delay or slew items");
  return out;
}

std::map<std::string, CellArcErrors> worstArcErrorsByCell(const std::vector<ArcError>& errors) {
  std::map<std::string, CellArcErrors> out;
  for (const auto& error : errors) {
    auto slash = error.item.find('/');
    if (slash == std::string::npos || slash == 0) throw Error("arcs item " + error.item + " names no cell");
    auto& row = out[error.item.substr(0, slash)];
    (error.delay ? row.delayItems : row.slewItems)++;
    double& worst = error.delay ? row.worstDelayPct : row.worstSlewPct;
    worst = std::max(worst, error.errorPct());
  }
  return out;
}

std::vector<StepTime> readStepTimes(const std::string& log) {
  static const std::regex line("^=== (.+): (passed|FAILED[^)]*\\)?) in ([0-9.]+) s$");
  std::vector<StepTime> out;
  std::istringstream lines(log);
  std::string text;
  while (std::getline(lines, text)) {
    std::smatch match;
    if (std::regex_match(text, match, line)) out.push_back({match[1], std::stod(match[3])});
  }
  if (out.empty()) throw Error("no step times in the CI log");
  return out;
}

std::string fixed(double value, int digits) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.*f", digits, value);
  return buffer;
}

std::string firstCellsReport(const FirstCellsInput& input) {
  std::ostringstream out;
  const auto& run = input.run;
  out << "# " << input.title << "\n\n";
  out << "This report is written by `vorcc report " << input.kind << "`. The characterisation run is commit "
      << std::string(run.at("commit").as_string()) << ", " << std::string(run.at("date").as_string()) << ", `"
      << std::string(run.at("command").as_string()) << "` with " << run.at("jobs").as_int64() << " parallel ngspice runs. The sign-off figures come from "
      << input.signoffRun << ".\n\n";

  out << "## Kit median error\n\n";
  out << "Each cell is judged on its default tables, whose entries are the slowest side state. The error is "
         "|vorcc − kit| / kit over every delay and slew entry of the default groups that signoff's reference check "
         "compares. The rows of `when` groups, which signoff writes as ARC@WHEN, do not count here.\n\n";
  out << "| cell | entries | median error against the kit | bound | in the library |\n|---|---|---|---|---|\n";
  auto medians = kitMedianByCell(input.reference);
  std::map<std::string, size_t> counts;
  for (const auto& row : input.reference)
    if (row.arc.find('@') == std::string::npos && row.table != "rise_constraint" && row.table != "fall_constraint")
      counts[row.cell]++;
  for (const auto& [cell, value] : medians) {
    bool written = std::find(input.libraryCells.begin(), input.libraryCells.end(), cell) != input.libraryCells.end();
    if (written != (value <= 10.0))
      throw Error("report: " + cell + (written ? " is in the library with a kit median over the bound"
                                                : " is left out although its kit median meets the bound"));
    out << "| " << cell << " | " << counts[cell] << " | " << fixed(value, 2) << "% | 10% | "
        << (written ? "yes" : "no, listed in signoff/pending") << " |\n";
  }
  const auto& figures = input.signoff.at("figures").as_object();
  if (figures.contains("kit_median_error_tt_extracted_pct"))
    out << "\nsignoff's library-wide figure kit_median_error_tt_extracted_pct is "
        << fixed(figures.at("kit_median_error_tt_extracted_pct").to_number<double>(), 2) << "%.\n";

  if (!input.study.empty()) {
    out << "\n## Kit median of each extraction setting\n\n";
    out << "The extraction study (doc/results/extraction-study.md) leaves out one resistance class at a time. "
           "Each setting was characterised on the kit's grid with no refinement and compared with the kit by "
           "signoff's reference check, " << input.studyRun << ". The default setting is the one the library uses. "
           "No setting was chosen by these figures.\n\n";
    std::vector<std::string> cells;
    for (const auto& [cell, value] : input.study.begin()->second) cells.push_back(cell);
    out << "| setting |";
    for (const auto& cell : cells) out << " " << cell << " |";
    out << "\n|---|";
    for (size_t i = 0; i < cells.size(); ++i) out << "---|";
    out << "\n";
    for (const auto& [setting, values] : input.study) {
      out << "| " << setting << " |";
      for (const auto& cell : cells) {
        auto found = values.find(cell);
        if (found == values.end()) throw Error("report: study setting " + setting + " has no median for " + cell);
        out << " " << fixed(found->second, 2) << "% |";
      }
      out << "\n";
    }
  }

  out << "\n## Tables against ngspice\n\n";
  out << "signoff's arcs check simulates each delay and slew table again at one grid point and one point "
         "between grid points. The bound is 5% or 2 ps, whichever is larger.\n\n";
  out << "signoff simulates every side state that the group allows, which is every state of its sense for a "
         "default group. A delay is compared here with the slowest of them. A slew is compared with their range, because the report does not pair each slew with "
         "its state.\n\n";
  auto errors = readArcErrors(input.signoff);
  if (input.kind == "cells") {
    // Summarise per cell, since every when group adds its items
    out << "| cell | delay items | worst delay error (%) | slew items | worst slew error (%) |\n"
           "|---|---|---|---|---|\n";
    for (const auto& [cell, row] : worstArcErrorsByCell(errors))
      out << "| " << cell << " | " << row.delayItems << " | " << fixed(row.worstDelayPct, 2) << " | " << row.slewItems
          << " | " << fixed(row.worstSlewPct, 2) << " |\n";
  } else {
    out << "| item | table (ps) | ngspice, side states (ps) | error (ps) | error (%) |\n|---|---|---|---|---|\n";
    for (const auto& error : errors)
      out << "| " << error.item << " | " << fixed(error.tablePs, 2) << " | " << fixed(error.lowPs, 2)
          << (error.highPs > error.lowPs ? " to " + fixed(error.highPs, 2) : std::string()) << " | "
          << fixed(error.errorPs(), 2) << " | " << fixed(error.errorPct(), 2) << " |\n";
  }
  auto worstOn = std::max_element(errors.begin(), errors.end(), [](const ArcError& a, const ArcError& b) {
    return a.errorPct() < b.errorPct();
  });
  out << "\nThe largest error is " << fixed(worstOn->errorPct(), 2) << "% (" << fixed(worstOn->errorPs(), 2)
      << " ps) on " << worstOn->item << ".\n";

  out << "\n## Grids and simulation counts\n\n";
  out << "| cell | arc | sense | side states | when groups | index_1 points | index_2 points | points added | "
         "refinement passes | worst midpoint error (share of 2.5% or 1 ps) |\n|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& cell : input.cells) {
    for (const auto& arcValue : cell.at("arcs").as_array()) {
      const auto& arc = arcValue.as_object();
      out << "| " << std::string(cell.at("cell").as_string()) << " | " << std::string(arc.at("pin").as_string())
          << " to " << std::string(arc.at("output").as_string()) << " | " << std::string(arc.at("sense").as_string())
          << " | " << arc.at("side_states").as_int64() << " | " << arc.at("when_groups").as_array().size() << " | "
          << arc.at("index_1").as_array().size() << " | " << arc.at("index_2").as_array().size() << " | "
          << arc.at("added_slews").as_array().size() + arc.at("added_loads").as_array().size() << " | "
          << arc.at("passes").as_int64() << " | " << fixed(arc.at("worst_midpoint_error_of_bound").to_number<double>(), 2)
          << " |\n";
    }
  }
  if (!input.committedBytes.empty()) {
    out << "\n## Budget\n\n";
    out << "A timing group is one `timing` group of the Liberty, a default group per arc and sense and one group "
           "per `when`. The size is that of the cell file committed in lib/cells/tt.\n\n";
    out << "| cell | points asked | points simulated | default groups | when groups | committed size (kB) |\n"
           "|---|---|---|---|---|---|\n";
    std::map<std::string, const boost::json::object*> summaries;
    for (const auto& item : run.at("cells").as_array()) {
      const auto& summary = item.as_object();
      summaries[std::string(summary.at("cell").as_string())] = &summary;
    }
    std::uintmax_t total = 0;
    for (const auto& cell : input.cells) {
      std::string name(cell.at("cell").as_string());
      auto summary = summaries.find(name);
      if (summary == summaries.end()) throw Error("report: run.json has no summary of " + name);
      size_t defaults = 0, conditional = 0;
      for (const auto& arc : cell.at("arcs").as_array()) {
        ++defaults;
        conditional += arc.as_object().at("when_groups").as_array().size();
      }
      auto size = input.committedBytes.find(name);
      out << "| " << name << " | " << summary->second->at("points").as_int64() << " | "
          << summary->second->at("simulated").as_int64() << " | " << defaults << " | " << conditional << " | "
          << (size == input.committedBytes.end() ? std::string("not committed") : fixed(size->second / 1000.0, 0))
          << " |\n";
      if (size != input.committedBytes.end()) total += size->second;
    }
    out << "\nThe committed cell files come to " << fixed(total / 1e6, 2) << " MB. The ngspice processes of the run "
        << "used " << fixed(run.at("ngspice_cpu_seconds").to_number<double>() / 60, 1) << " core-minutes.\n";
  }
  out << "\nThe run asked for " << run.at("points").as_int64() << " points, of which " << run.at("cached").as_int64()
      << " came from the cache. Each refinement pass asks for its grid points again, so a run that starts with an "
         "empty cache still finds points there. ngspice simulated " << run.at("simulated").as_int64() << " points in "
      << run.at("ngspice_runs").as_int64() << " runs (" << run.at("window_retries").as_int64()
      << " of them again with a longer window). The whole run took " << fixed(run.at("wall_seconds").to_number<double>() / 60, 1)
      << " minutes of wall time.\n";

  if (!input.ciSteps.empty()) {
    out << "\n## CI step times\n\nFrom " << input.ciRun << ".\n\n| step | wall time (s) |\n|---|---|\n";
    for (const auto& step : input.ciSteps) out << "| " << step.step << " | " << fixed(step.seconds, 1) << " |\n";
  }
  return out.str();
}

}
