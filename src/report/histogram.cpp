// Error histograms per arc class
#include "report/histogram.h"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <sstream>

#include "common/error.h"
#include "spice/hash.h"

namespace fs = std::filesystem;

namespace vorcc::report {

const std::vector<std::string>& arcClasses() {
  static const std::vector<std::string> classes{
      "combinational",   "three_state_enable", "three_state_disable", "rising_edge",    "clear",
      "setup_rising",    "hold_rising",        "recovery_rising",     "removal_rising", "min_pulse_width"};
  return classes;
}

bool isTimingCheck(const std::string& arcClass) {
  static const std::set<std::string> checks{"setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                                            "min_pulse_width"};
  return checks.count(arcClass) > 0;
}

size_t arcClassIndex(const std::string& arcClass) {
  const auto& classes = arcClasses();
  auto found = std::find(classes.begin(), classes.end(), arcClass);
  if (found == classes.end()) throw Error("'" + arcClass + "' is not an arc class of the histograms");
  return size_t(found - classes.begin());
}

static std::string edgeText(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%g", value);
  return buffer;
}

// Error against a direct run in percent of the larger of the reference and
// 40 ps, below which the 2 ps floor of the 5% bound governs. Then 5% is the
// bound everywhere, and a negative delay (a three_state_disable entry that
// moves before the input's threshold) has a defined error.
double directError(double modelPs, double referencePs) {
  if (!std::isfinite(modelPs) || !std::isfinite(referencePs)) throw Error("histogram: non-finite direct figure");
  return (modelPs - referencePs) / std::max(std::fabs(referencePs), directFloorPs) * 100;
}

// Print a signed percentage without a negative zero
static std::string percentText(double value) {
  std::string text = fixed(value, 2);
  return text == "-0.00" ? "0.00" : text;
}

Bins Bins::uniform(double low, double high, double width) {
  double steps = (high - low) / width;
  if (!(width > 0) || !(high > low) || std::fabs(steps - std::round(steps)) > 1e-9)
    throw Error("histogram: bins of " + edgeText(width) + "% do not divide " + edgeText(low) + "% to " +
                edgeText(high) + "%");
  Bins bins;
  for (long k = 0; k <= std::lround(steps); ++k) bins.edges.push_back(low + k * width);
  return bins;
}

size_t Bins::index(double percent) const {
  if (!std::isfinite(percent)) throw Error("histogram: non-finite error");
  return size_t(std::upper_bound(edges.begin(), edges.end(), percent) - edges.begin());
}

std::string Bins::label(size_t bin) const {
  if (bin >= size()) throw Error("histogram: no bin " + std::to_string(bin));
  if (bin == 0) return "below " + edgeText(edges.front());
  if (bin == edges.size()) return edgeText(edges.back()) + " and above";
  return "[" + edgeText(edges[bin - 1]) + ", " + edgeText(edges[bin]) + ")";
}

Bins kitBins() { return Bins::uniform(-30, 30, 5); }
Bins directBins() { return Bins::uniform(-6, 6, 1); }

const std::vector<std::string>& ErrorSource::seriesOf(const std::string& arcClass) const {
  return isTimingCheck(arcClass) && !checkSeries.empty() ? checkSeries : series;
}

void ErrorSource::requireKnownColumns() const {
  for (const auto& entry : entries) {
    arcClassIndex(entry.arcClass);
    if (entry.series >= seriesOf(entry.arcClass).size())
      throw Error("histogram: " + title + " has no column " + std::to_string(entry.series) + " for " +
                  entry.arcClass + " (" + entry.where + ")");
  }
}

SeriesFigures ErrorSource::figures(const std::string& arcClass, size_t column) const {
  SeriesFigures out;
  out.counts.assign(bins.size(), 0);
  std::vector<double> values, magnitudes;
  for (const auto& entry : entries) {
    if (entry.arcClass != arcClass || entry.series != column) continue;
    out.counts[bins.index(entry.percent)]++;
    values.push_back(entry.percent);
    magnitudes.push_back(std::fabs(entry.percent));
    if (values.size() == 1 || std::fabs(entry.percent) > std::fabs(out.worst)) {
      out.worst = entry.percent;
      out.worstWhere = entry.where;
    }
  }
  out.entries = values.size();
  if (!values.empty()) {
    out.median = median(values);
    out.medianMagnitude = median(magnitudes);
  }
  return out;
}

bool ErrorSource::hasEntries(const std::string& arcClass) const {
  return std::any_of(entries.begin(), entries.end(),
                     [&](const ErrorEntry& entry) { return entry.arcClass == arcClass; });
}

static bool isWhenGroup(const std::string& arc) { return arc.find('@') != std::string::npos; }

static bool isConstraintTable(const std::string& table) {
  return table == "rise_constraint" || table == "fall_constraint";
}

ErrorSource kitErrors(const std::vector<ReferenceRow>& rows) {
  ErrorSource source;
  source.key = "kit";
  source.title = "Against the kit tables";
  source.text =
      "Each error here is (vorcc − kit) / |kit|, over every delay, slew and constraint entry that signoff's "
      "reference check compares with the kit. The divisor is the kit's magnitude because a hold or recovery "
      "constraint can be negative, and a positive error then still means that vorcc gives the larger value. The "
      "default groups are those that the kit median of each cell is taken over. The `when` groups, whose rows "
      "signoff writes as ARC@WHEN, are counted in a column of their own.";
  source.bins = kitBins();
  source.series = {"default groups", "when groups"};
  for (const auto& row : rows) {
    std::string where = row.cell + " " + row.arc + " " + row.table;
    try {
      arcClassIndex(row.timingType);
    } catch (const Error& error) {
      throw Error("reference row " + where + ": " + error.what());
    }
    if (isTimingCheck(row.timingType) != isConstraintTable(row.table))
      throw Error("reference row " + where + ": a " + row.table + " table does not belong to a " + row.timingType +
                  " group");
    double percent = (row.own - row.kit) / std::fabs(row.kit) * 100;
    if (!std::isfinite(percent)) throw Error("reference row " + where + ": non-finite error");
    source.entries.push_back({row.timingType, isWhenGroup(row.arc) ? 1u : 0u, percent, where});
  }
  if (source.entries.empty()) throw Error("reference: no rows");
  return source;
}

ErrorSource readKitErrors(const fs::path& file) {
  std::string text = spice::readText(file);
  try {
    return kitErrors(readReference(text, true));
  } catch (const Error& error) {
    throw Error(file.string() + ": " + error.what());
  }
}

namespace {

struct ItemName {
  std::string cell, figure, related, pin;
};

// Split CELL/CORNER/FIGURE/ARC/EDGE, where ARC is RELATED-PIN with a sense and a when
ItemName splitItem(const std::string& item) {
  std::vector<std::string> parts;
  std::istringstream in(item);
  for (std::string part; std::getline(in, part, '/');) parts.push_back(part);
  if (parts.size() < 5 || parts[0].empty()) throw Error("arcs item " + item + " is not CELL/CORNER/FIGURE/ARC/EDGE");
  std::string arc = parts[3].substr(0, parts[3].find('@'));
  arc = arc.substr(0, arc.find('~'));
  auto dash = arc.find('-');
  if (dash == std::string::npos || dash == 0 || dash + 1 == arc.size())
    throw Error("arcs item " + item + " names no pin pair");
  return {parts[0], parts[2], arc.substr(0, dash), arc.substr(dash + 1)};
}

std::set<std::string> timingTypes(const ItemName& name, const liberty::LibraryModel& library) {
  std::set<std::string> types;
  for (const auto& group : library.cell(name.cell).arcs)
    if (group.relatedPin == name.related && group.pin == name.pin)
      types.insert(group.timingType.empty() ? "combinational" : group.timingType);
  return types;
}

// Prefix of the timing types that each kind of check item can judge
const std::map<std::string, std::string>& checkKinds() {
  static const std::map<std::string, std::string> kinds{{"setup", "setup_"},
                                                        {"hold", "hold_"},
                                                        {"recovery", "recovery_"},
                                                        {"removal", "removal_"},
                                                        {"pulse", "min_pulse_width"}};
  return kinds;
}

}  // namespace

std::string arcClassOfItem(const std::string& item, const liberty::LibraryModel& library) {
  auto name = splitItem(item);
  const std::string &related = name.related, &output = name.pin;

  // Gather the timing types of the pin pair
  auto types = timingTypes(name, library);
  if (types.empty())
    throw Error("arcs item " + item + ": " + library.name + " has no group from " + related + " to " + output);
  if (types == std::set<std::string>{"three_state_enable", "three_state_disable"}) return "three_state_enable";
  if (types.size() == 1 && isTimingCheck(*types.begin()))
    throw Error("arcs item " + item + ": a delay or slew item on the " + *types.begin() + " group from " + related +
                " to " + output);
  if (types.size() > 1) {
    std::string list;
    for (const auto& type : types) list += (list.empty() ? "" : ", ") + type;
    throw Error("arcs item " + item + ": the pin pair " + related + " to " + output +
                " is ambiguous, with the timing types " + list);
  }
  try {
    arcClassIndex(*types.begin());
  } catch (const Error& error) {
    throw Error("arcs item " + item + ": " + error.what());
  }
  return *types.begin();
}

bool isCheckItem(const std::string& item) {
  std::vector<std::string> parts;
  std::istringstream in(item);
  for (std::string part; std::getline(in, part, '/');) parts.push_back(part);
  return parts.size() >= 3 && checkKinds().count(parts[2]) > 0;
}

std::string checkClassOfItem(const std::string& item, const liberty::LibraryModel& library) {
  auto name = splitItem(item);
  auto kind = checkKinds().find(name.figure);
  if (kind == checkKinds().end()) throw Error("arcs item " + item + " is no timing check");

  // Pick the one timing type of the pin pair that this kind judges
  std::vector<std::string> fitting;
  for (const auto& type : timingTypes(name, library))
    if (type.compare(0, kind->second.size(), kind->second) == 0) fitting.push_back(type);
  if (fitting.empty())
    throw Error("arcs item " + item + ": " + library.name + " has no " + name.figure + " group on " + name.pin +
                " related to " + name.related);
  if (fitting.size() > 1)
    throw Error("arcs item " + item + ": the pin pair " + name.related + " to " + name.pin + " has " +
                std::to_string(fitting.size()) + " " + name.figure + " groups");
  try {
    arcClassIndex(fitting.front());
  } catch (const Error& error) {
    throw Error("arcs item " + item + ": " + error.what());
  }
  return fitting.front();
}

std::vector<CheckItem> readCheckItems(const boost::json::value& report, const liberty::LibraryModel& library) {
  const auto& checks = report.at("checks").as_object();
  if (!checks.contains("arcs")) throw Error("signoff report has no arcs check");
  std::vector<CheckItem> out;
  for (const auto& value : checks.at("arcs").at("items").as_array()) {
    const auto& object = value.as_object();
    std::string item(object.at("name").as_string());
    if (!isCheckItem(item)) continue;
    if (object.contains("table_ps") || object.contains("ngspice_ps"))
      throw Error("arcs item " + item + " is a timing check with a table or ngspice figure, which the histograms "
                  "do not read");
    if (!object.contains("status")) throw Error("arcs item " + item + " has no status");
    out.push_back({item, checkClassOfItem(item, library), object.at("status").as_string() == "pass"});
  }
  return out;
}

ErrorSource arcErrors(const std::vector<ArcError>& errors, const liberty::LibraryModel& library,
                      const std::vector<CheckItem>& checks) {
  ErrorSource source;
  source.key = "signoff-arcs";
  source.title = "Against signoff's direct runs";
  source.text =
      "signoff's arcs check simulates each delay and slew table again at one grid point and one point between grid "
      "points, in every side state that the group allows. A delay is compared with the slowest state, (table − "
      "slowest) / slowest. A slew that lies within the range of the states has no error, and one outside it is "
      "compared with the nearer end. Each item takes the class of its pin pair in the library, so a flip-flop's "
      "clock to Q is rising_edge and its reset to Q is clear. signoff does not simulate three_state_disable groups, so "
      "the items of a pin pair that has three_state_enable and three_state_disable groups are counted as "
      "three_state_enable. A timing check item only says whether the cell works at the table's value and is "
      "disturbed 30% short of it, with no ngspice figure, so the timing check classes have no entries here. Their "
      "errors against a direct search are those of the unseen-point benches.";
  source.bins = directBins();
  source.series = {"default groups", "when groups"};
  for (const auto& error : errors) {
    double reference = error.delay || error.tablePs > error.highPs ? error.highPs
                       : error.tablePs < error.lowPs              ? error.lowPs
                                                                  : error.tablePs;
    double percent = directError(error.tablePs, reference);
    if (!std::isfinite(percent)) throw Error("arcs item " + error.item + ": non-finite error");
    source.entries.push_back({arcClassOfItem(error.item, library), isWhenGroup(error.item) ? 1u : 0u, percent,
                              error.item});
  }
  if (source.entries.empty()) throw Error("signoff arcs check has no delay or slew items");
  source.emptyReasons["three_state_disable"] =
      "signoff does not simulate three_state_disable groups, and the items of their pin pairs are counted as "
      "three_state_enable.";

  // Count the check items of each class for its empty histogram
  std::map<std::string, std::pair<size_t, size_t>> judged;  // items, passed
  for (const auto& check : checks) {
    if (!isTimingCheck(check.arcClass))
      throw Error("arcs item " + check.item + ": " + check.arcClass + " is no timing check");
    judged[check.arcClass].first++;
    if (check.passed) judged[check.arcClass].second++;
  }
  for (const auto& [arcClass, count] : judged)
    source.emptyReasons[arcClass] = "signoff judged " + std::to_string(count.first) + " " + arcClass + " item" +
                                    (count.first == 1 ? "" : "s") + " (" + std::to_string(count.second) +
                                    " passed). A timing check item gives no ngspice figure, so the errors of these "
                                    "tables against a direct search are under the unseen-point benches.";
  return source;
}

std::vector<fs::path> findUnseenErrors(const std::vector<fs::path>& filesOrFolders) {
  std::vector<fs::path> out;
  for (const auto& path : filesOrFolders) {
    if (fs::is_regular_file(path)) {
      out.push_back(path);
      continue;
    }
    if (!fs::is_directory(path)) throw Error("unseen: no file or folder " + path.string());
    std::vector<fs::path> found;
    for (const auto& entry : fs::recursive_directory_iterator(path))
      if (entry.is_regular_file() && entry.path().filename() == "unseen_errors.csv") found.push_back(entry.path());
    std::sort(found.begin(), found.end());
    out.insert(out.end(), found.begin(), found.end());
  }
  if (out.empty()) {
    std::string list;
    for (const auto& path : filesOrFolders) list += " " + path.string();
    throw Error("unseen: no unseen_errors.csv found in" + (list.empty() ? std::string(" no path") : list));
  }
  return out;
}

UnseenRead readUnseenErrors(const std::string& csvText, const std::string& fileName) {
  std::istringstream lines(csvText);
  std::string line;
  if (!std::getline(lines, line)) throw Error(fileName + ": empty file");
  auto header = splitCsv(line);
  auto column = [&](const std::string& name) {
    auto found = std::find(header.begin(), header.end(), name);
    if (found == header.end()) throw Error(fileName + " line 1: no column " + name);
    return size_t(found - header.begin());
  };
  size_t cell = column("cell"), pin = column("pin"), output = column("output"), arcClass = column("arc_class"),
         group = column("group"), model = column("model"), figure = column("figure"), slew = column("slew_ns"),
         load = column("load_pf"), modelNs = column("model_ns"), directNs = column("direct_ns");

  UnseenRead out;
  size_t rows = 0;
  for (size_t number = 2; std::getline(lines, line); ++number) {
    if (line.empty() || line == "\r") continue;
    std::string where = fileName + " line " + std::to_string(number);
    auto fields = splitCsv(line);
    if (fields.size() != header.size())
      throw Error(where + ": expected " + std::to_string(header.size()) + " fields, found " +
                  std::to_string(fields.size()));
    ++rows;

    // Check every field, the ccs grid rows too
    try {
      arcClassIndex(fields[arcClass]);
    } catch (const Error& error) {
      throw Error(where + ": " + error.what());
    }
    const std::string& kind = fields[model];
    if (kind != "nldm" && kind != "ccs" && kind != "ccs grid" && kind != "check")
      throw Error(where + ": unknown model '" + kind + "'");
    bool check = kind == "check";
    if (check != isTimingCheck(fields[arcClass]))
      throw Error(where + ": a " + kind + " row of class " + fields[arcClass]);
    if (check != isConstraintTable(fields[figure]))
      throw Error(where + ": a " + kind + " row of figure '" + fields[figure] + "'");
    double slewNs = csvNumber(fields[slew], where), loadPf = csvNumber(fields[load], where);
    double value = csvNumber(fields[modelNs], where), reference = csvNumber(fields[directNs], where);
    double percent = directError(value * 1e3, reference * 1e3);
    if (!std::isfinite(percent)) throw Error(where + ": non-finite error");
    if (kind == "ccs grid") {
      ++out.gridRows;
      continue;
    }

    // Name a check by its pin pair and slews; a pulse width has one pin and one slew
    if (check) {
      std::string label = fields[cell] + " " + fields[pin] + "-" + fields[output] + ", " + fields[arcClass] + " " +
                          fields[figure] + " at " +
                          (fields[arcClass] == "min_pulse_width" ? std::string()
                                                                 : fields[pin] + " " + edgeText(slewNs) + " ns and ") +
                          fields[output] + " " + edgeText(loadPf) + " ns";
      out.entries.push_back({fields[arcClass], 0, percent, label});
      continue;
    }

    bool when = fields[group].find(" when ") != std::string::npos;
    std::string label = fields[cell] + " " + fields[pin] + " to " + fields[output] + ", " + fields[group] + ", " +
                        kind + " " + fields[figure] + " at " + edgeText(slewNs) + " ns and " + edgeText(loadPf) +
                        " pF";
    out.entries.push_back({fields[arcClass], (kind == "ccs" ? 2u : 0u) + (when ? 1u : 0u), percent, label});
  }
  if (rows == 0) throw Error(fileName + ": no rows");
  return out;
}

ErrorSource unseenErrors(const std::vector<fs::path>& files) {
  if (files.empty()) throw Error("unseen: no unseen_errors.csv given");
  ErrorSource source;
  source.key = "unseen";
  source.title = "Against the unseen-point benches";
  source.bins = directBins();
  source.series = {"NLDM default groups", "NLDM when groups", "CCS default groups", "CCS when groups"};
  source.checkSeries = {"check tables"};
  size_t gridRows = 0;
  for (const auto& file : files) {
    auto read = readUnseenErrors(spice::readText(file), file.string());
    source.entries.insert(source.entries.end(), read.entries.begin(), read.entries.end());
    gridRows += read.gridRows;
  }
  source.text =
      "Each unseen-point bench simulates points between grid points, at slews and loads that no fit or refinement "
      "ran, and compares the NLDM lookup and the CCS integration with those direct runs, (model − ngspice) / "
      "ngspice. As in signoff's check, a delay is compared with the slowest state, and a slew with the nearer end of "
      "the range of the tied states. A timing check table is compared at a pair of slews with a bisection search "
      "of the same check, (table − search) / search, and its entries form one column of their own. The bench's "
      "ccs grid rows compare each output_current vector with the NLDM entry of its own grid point, not with a "
      "direct run, so they are left out (" +
      std::to_string(gridRows) + " rows in the files read).";
  return source;
}

void explainEmptyClasses(ErrorSource& source, const liberty::LibraryModel& library, const std::string& libraryName) {
  for (const auto& arcClass : arcClasses()) {
    if (source.hasEntries(arcClass) || source.emptyReasons.count(arcClass)) continue;
    bool written = false;
    for (const auto& cell : library.cells)
      for (const auto& arc : cell.arcs)
        if ((arc.timingType.empty() ? "combinational" : arc.timingType) == arcClass) written = true;
    source.emptyReasons[arcClass] = written ? libraryName + " has " + arcClass +
                                                  " groups, but the files of this section hold no entry of them."
                                            : "No cell of " + libraryName + " has a " + arcClass + " group.";
  }
}

HistogramPage collectHistograms(const fs::path& signoffFolder, const fs::path& libertyFile,
                                const std::vector<fs::path>& unseen, const std::string& run, const std::string& plots) {
  HistogramPage page;
  page.run = run;
  page.plots = plots;
  fs::path reference = signoffFolder / "models/reference.tt.csv", reportFile = signoffFolder / "report.json";
  auto unseenFiles = findUnseenErrors(unseen);
  auto library = liberty::readLibrary(libertyFile);

  // Read the three sources
  page.sources.push_back(readKitErrors(reference));
  boost::json::value signoff;
  try {
    signoff = boost::json::parse(spice::readText(reportFile));
    page.sources.push_back(arcErrors(readArcErrors(signoff), library, readCheckItems(signoff, library)));
  } catch (const std::exception& error) {
    throw Error(reportFile.string() + ": " + error.what());
  }
  page.sources.push_back(unseenErrors(unseenFiles));
  for (auto& source : page.sources) explainEmptyClasses(source, library, libertyFile.filename().string());

  page.inputs = {reference.string(), reportFile.string(), libertyFile.string()};
  for (const auto& file : unseenFiles) page.inputs.push_back(file.string());
  return page;
}

std::string histogramReport(const HistogramPage& page) {
  if (page.inputs.empty() || page.run.empty()) throw Error("histograms: no run or no inputs named");
  std::ostringstream out;
  out << "# Error histograms per arc class\n\n";
  out << "This page is written by `vorcc report histograms` from " << page.run << ". It reads ";
  for (size_t k = 0; k < page.inputs.size(); ++k)
    out << (k == 0 ? "" : k + 1 == page.inputs.size() ? " and " : ", ") << page.inputs[k];
  out << ".\n\n";
  out << "Every error is signed, (model − reference) / reference in percent, so a negative error means that the "
         "model gives less than its reference. Against a direct run the divisor is the larger of the reference and "
         "40 ps, the delay below which the 2 ps floor of the 5% bound governs, so 5% is the bound in every "
         "direct-run table and a negative delay has a defined error. A bin holds the errors from its lower edge up to its upper edge, "
         "which belongs to the next bin, and the outer bins are open. Each column of a table has its own entry count, "
         "median, median magnitude and worst error, which is the error of largest magnitude. The histograms are kept "
         "per arc class, in this order:";
  for (size_t k = 0; k < arcClasses().size(); ++k) out << (k ? ", " : " ") << arcClasses()[k];
  out << ". A class without entries is listed all the same.";
  if (!page.plots.empty())
    out << " gnuplot draws the same histograms as PNG files in " << page.plots << ", which are not committed.";
  out << "\n";

  for (const auto& source : page.sources) {
    source.requireKnownColumns();
    const auto& edges = source.bins.edges;
    out << "\n## " << source.title << "\n\n" << source.text << " The bins are " << edgeText(edges[1] - edges[0])
        << "% wide from " << edgeText(edges.front()) << "% to " << edgeText(edges.back()) << "%.\n";

    for (const auto& arcClass : arcClasses()) {
      out << "\n### " << arcClass << "\n\n";
      if (!source.hasEntries(arcClass)) {
        auto reason = source.emptyReasons.find(arcClass);
        out << "No entries." << (reason == source.emptyReasons.end() ? "" : " " + reason->second) << "\n";
        continue;
      }
      const auto& names = source.seriesOf(arcClass);
      std::vector<SeriesFigures> columns;
      for (size_t series = 0; series < names.size(); ++series) columns.push_back(source.figures(arcClass, series));

      // Print the counts, then the figures of each column
      out << "| error (%) |";
      for (const auto& name : names) out << " " << name << " |";
      out << "\n|---|";
      for (size_t k = 0; k < names.size(); ++k) out << "---|";
      out << "\n";
      for (size_t bin = 0; bin < source.bins.size(); ++bin) {
        out << "| " << source.bins.label(bin) << " |";
        for (const auto& column : columns) out << " " << column.counts[bin] << " |";
        out << "\n";
      }
      auto figureRow = [&](const char* name, auto value) {
        out << "| " << name << " |";
        for (const auto& column : columns) out << " " << (column.entries ? value(column) : std::string("none")) << " |";
        out << "\n";
      };
      out << "| entries |";
      for (const auto& column : columns) out << " " << column.entries << " |";
      out << "\n";
      figureRow("median (%)", [](const SeriesFigures& column) { return percentText(column.median); });
      figureRow("median magnitude (%)",
                [](const SeriesFigures& column) { return percentText(column.medianMagnitude); });
      figureRow("worst (%)", [](const SeriesFigures& column) { return percentText(column.worst); });

      out << "\n";
      bool first = true;
      for (size_t series = 0; series < columns.size(); ++series) {
        if (!columns[series].entries) continue;
        out << (first ? "" : " ") << "The worst of the " << names[series] << " is "
            << percentText(columns[series].worst) << "% on " << columns[series].worstWhere << ".";
        first = false;
      }
      out << "\n";
    }
  }
  return out.str();
}

static std::string quoted(const std::string& text) {
  std::string out = "\"";
  for (char c : text) {
    if (c == '"' || c == '\\') out += '\\';
    out += c;
  }
  return out + "\"";
}

fs::path drawHistograms(const ErrorSource& source, const fs::path& folder) {
  fs::path where = fs::absolute(folder);
  if (where.string().find('\'') != std::string::npos)
    throw Error("histograms: the plot folder " + where.string() + " holds a quote");
  source.requireKnownColumns();
  fs::create_directories(where);
  const auto& classes = arcClasses();

  // Write one block of counts per class
  std::ostringstream data;
  data << "# " << source.title << ": bin, error range (%), then the count of each column\n";
  for (size_t k = 0; k < classes.size(); ++k) {
    data << (k ? "\n\n" : "") << "# " << classes[k] << "\n";
    std::vector<SeriesFigures> columns;
    for (size_t series = 0; series < source.seriesOf(classes[k]).size(); ++series)
      columns.push_back(source.figures(classes[k], series));
    for (size_t bin = 0; bin < source.bins.size(); ++bin) {
      data << bin << " " << quoted(source.bins.label(bin));
      for (const auto& column : columns) data << " " << column.counts[bin];
      data << "\n";
    }
  }
  spice::writeText(where / (source.key + ".dat"), data.str());

  // Write the script, one panel per class
  std::ostringstream script;
  script << "# " << source.title << "\n"
         << "if (strstrt(GPVAL_TERMINALS, \"pngcairo\") > 0) {\n"
         << "  set terminal pngcairo size 1000," << 320 * classes.size() << "\n"
         << "} else {\n"
         << "  set terminal png size 1000," << 320 * classes.size() << "\n"
         << "}\n"
         << "set termoption noenhanced\n"
         << "set output '" << source.key << ".png'\n"
         << "set style data histograms\n"
         << "set style histogram clustered gap 1\n"
         << "set style fill solid 0.8 border -1\n"
         << "set xtics rotate by 30 right nomirror\n"
         << "set xlabel \"error (%)\"\n"
         << "set ylabel \"entries\"\n"
         << "set key outside right top\n"
         << "set multiplot layout " << classes.size() << ",1 title " << quoted(source.title) << "\n";
  for (size_t k = 0; k < classes.size(); ++k) {
    bool empty = !source.hasEntries(classes[k]);
    script << "set title " << quoted(classes[k] + (empty ? " (no entries)" : "")) << "\n"
           << (empty ? "set yrange [0:1]\n" : "set yrange [0:*]\n") << "plot";
    const auto& names = source.seriesOf(classes[k]);
    for (size_t series = 0; series < names.size(); ++series)
      script << (series ? ", ''" : " '" + source.key + ".dat'") << " index " << k << " using " << series + 3
             << (series ? "" : ":xtic(2)") << " title " << quoted(names[series]);
    script << "\n";
  }
  script << "unset multiplot\n";
  spice::writeText(where / (source.key + ".gp"), script.str());

  // Run gnuplot and insist on a picture, so that a stale one never stands
  fs::path picture = where / (source.key + ".png"), log = where / (source.key + ".log");
  fs::remove(picture);
  std::string command = "cd '" + where.string() + "' && gnuplot " + source.key + ".gp > " + source.key + ".log 2>&1";
  int status = std::system(command.c_str());
  if (status == -1) throw Error("histograms: could not start a shell for gnuplot");
  if (WIFEXITED(status) && WEXITSTATUS(status) == 127) throw Error("histograms: gnuplot is not installed");
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
    throw Error("histograms: gnuplot failed on " + (where / (source.key + ".gp")).string() + ":\n" +
                (fs::exists(log) ? spice::readText(log) : std::string("no log")));
  if (!fs::exists(picture) || fs::file_size(picture) == 0)
    throw Error("histograms: gnuplot wrote no picture " + picture.string());
  return picture;
}

}
