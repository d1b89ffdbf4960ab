// vorcc command line
#include <boost/json.hpp>
#include <boost/program_options.hpp>
#include <sys/resource.h>

#include <chrono>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "characterise/power.h"
#include "characterise/unseen.h"
#include "common/error.h"
#include "liberty/header.h"
#include "liberty/output_waveform.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "report/histogram.h"
#include "report/report.h"
#include "report/when_states.h"
#include "spice/hash.h"

namespace po = boost::program_options;
namespace fs = std::filesystem;
using namespace vorcc;

namespace {

std::string commandOutput(const std::string& command) {
  std::string out;
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) return out;
  char buffer[256];
  while (fgets(buffer, sizeof buffer, pipe)) out += buffer;
  pclose(pipe);
  while (!out.empty() && (out.back() == '\n' || out.back() == ' ')) out.pop_back();
  return out;
}

std::string runCommit() {
  std::string commit = commandOutput("git -C '" VORCC_SOURCE_DIR "' rev-parse --short HEAD 2>/dev/null");
  if (commit.empty()) return "uncommitted tree";
  if (!commandOutput("git -C '" VORCC_SOURCE_DIR "' status --porcelain --untracked-files=no 2>/dev/null").empty())
    commit += " with uncommitted changes";
  return commit;
}

std::string utcNow() {
  std::time_t now = std::time(nullptr);
  char buffer[40];
  std::strftime(buffer, sizeof buffer, "%Y-%m-%d %H:%M UTC", std::gmtime(&now));
  return buffer;
}

liberty::HeaderInfo loadHeader(const fs::path& file) {
  return liberty::headerFromJson(boost::json::parse(spice::readText(file)));
}

int header(const std::vector<std::string>& args) {
  std::string kit, corner, out;
  std::vector<std::string> cells;
  po::options_description options("vorcc header");
  options.add_options()("kit", po::value(&kit)->required(), "kit name (sky130hd)")(
      "corner", po::value(&corner)->default_value("tt"), "corner")("cell", po::value(&cells)->required(),
                                                                  "cell, repeated")(
      "out", po::value(&out)->required(), "JSON file to write");
  po::variables_map values;
  po::store(po::command_line_parser(args).options(options).run(), values);
  po::notify(values);
  auto liberty = liberty::kitLiberty(kit, corner);
  std::cerr << "header: reading " << liberty << "\n";
  liberty::writeKitHeader(liberty, cells, out);
  std::cerr << "header: wrote " << out << " with the grids of " << cells.size() << " cells\n";
  return 0;
}

int merge(const std::vector<std::string>& args) {
  std::string file, name, out;
  std::vector<std::string> cellFiles;
  po::options_description options("vorcc merge");
  options.add_options()("header", po::value(&file)->required(), "header JSON")(
      "name", po::value(&name)->required(), "library name")("out", po::value(&out)->required(), "library to write")(
      "cells", po::value(&cellFiles)->required(), "cell Liberty files, each a library of one cell");
  po::positional_options_description positional;
  positional.add("cells", -1);
  po::variables_map values;
  po::store(po::command_line_parser(args).options(options).positional(positional).run(), values);
  po::notify(values);
  // Compose the whole text first, so that a bad header or cell file writes nothing
  auto info = loadHeader(file);
  std::vector<std::pair<std::string, std::string>> files;
  for (const std::string& cellFile : cellFiles) files.push_back({cellFile, spice::readText(cellFile)});
  spice::writeText(out, liberty::writeMergedLibrary(info, name, files));
  std::cerr << "merge: wrote " << out << " from " << cellFiles.size() << " cell files\n";
  return 0;
}

int characteriseCommand(const std::vector<std::string>& args, const std::string& commandLine) {
  std::string corner, headerFile, out, results, netlists, build;
  std::vector<std::string> cells;
  int jobs = 1, passes = 3;
  bool kitGridOnly = false;
  po::options_description options("vorcc characterise");
  options.add_options()("corner", po::value(&corner)->default_value("tt"), "corner")(
      "header", po::value(&headerFile)->required(), "header JSON")("jobs,j", po::value(&jobs)->default_value(1),
                                                                   "parallel ngspice runs")(
      "passes", po::value(&passes)->default_value(3), "grid refinement passes")(
      "kit-grid-only", po::bool_switch(&kitGridOnly), "no midpoint runs or refinement (extraction study only)")(
      "out", po::value(&out)->required(), "folder for the cell Liberty files")(
      "results", po::value(&results)->required(), "folder for the result files")(
      "netlists", po::value(&netlists)->default_value(std::string(VORCC_SOURCE_DIR) + "/build/extracted"),
      "folder of the extracted netlists")(
      "build", po::value(&build)->default_value(std::string(VORCC_SOURCE_DIR) + "/build"),
      "folder for runs and the cache")(
      "cells", po::value(&cells)->required(), "cells");
  po::positional_options_description positional;
  positional.add("cells", -1);
  po::variables_map values;
  po::store(po::command_line_parser(args).options(options).positional(positional).run(), values);
  po::notify(values);

  auto info = loadHeader(headerFile);
  characterise::Settings settings;
  settings.setup = spice::ModelSetup::forCorner(corner);
  const char* root = std::getenv("PDK_ROOT");
  if (!root) throw Error("PDK_ROOT is not set");
  fs::path source = VORCC_SOURCE_DIR;
  settings.decks = source / "decks";
  settings.cells = source / "cells";
  settings.netlists = netlists;
  settings.lef = fs::path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
  settings.runs = fs::path(build) / "runs";
  settings.cache = fs::path(build) / "cache";
  settings.jobs = jobs;
  settings.passes = passes;
  settings.refine = !kitGridOnly;
  settings.thresholds = characterise::thresholdsOf(info);
  if (info.timeUnit.si() != 1e-9 || info.capacitiveLoadUnit.si() != 1e-12)
    throw Error("vorcc writes ns and pF; the kit header gives " + info.timeUnit.text() + " and " +
                info.capacitiveLoadUnit.text());
  // A clear group of the kit holds its fall tables alone
  settings.grid = [&info](const std::string& cell, const std::string& output, const std::string& pin) {
    for (const auto& timing : info.cell(cell).timing)
      if (timing.pin == output && timing.relatedPin == pin && timing.timingType == "clear") {
        const auto& grid = info.gridFor(cell, output, pin, "cell_fall");
        return characterise::Grid{grid.index1, grid.index2};
      }
    const auto& grid = info.gridFor(cell, output, pin, "cell_rise");
    return characterise::Grid{grid.index1, grid.index2};
  };
  settings.constraintGrid = [&info](const std::string& cell, const characterise::ConstraintSpec& spec) {
    const auto& grid = info.gridFor(cell, spec.pin, spec.related, spec.rising ? "rise_constraint" : "fall_constraint",
                                    spec.type);
    if (spec.type == "min_pulse_width") return characterise::ConstraintGrid{{}, grid.index1};
    return characterise::ConstraintGrid{grid.index1, grid.index2};
  };
  // The slews of the kit's input power tables of the pin
  settings.pinSlews = [&info](const std::string& cell, const std::string& pin) {
    std::vector<double> slews;
    for (const auto& power : info.cell(cell).power)
      for (const auto& table : power.tables) {
        if (power.pin != pin || !table.grid.index2.empty()) continue;
        if (!slews.empty() && slews != table.grid.index1)
          throw Error(cell + ": the kit's input power tables of " + pin + " differ in slews");
        slews = table.grid.index1;
      }
    if (slews.size() < 2) throw Error(cell + ": the kit gives no input power slews for " + pin);
    return slews;
  };
  // The kit's internal_power tables of an output hold its ideal loads, since
  // its timing tables' loads hold the pin's own capacitance as well
  settings.idealLoads = [&info](const std::string& cell, const std::string& output) {
    std::vector<double> loads;
    for (const auto& power : info.cell(cell).power)
      for (const auto& table : power.tables) {
        if (power.pin != output || table.grid.index2.empty()) continue;
        if (!loads.empty() && loads != table.grid.index2)
          throw Error(cell + ": the kit's power tables of " + output + " differ in loads");
        loads = table.grid.index2;
      }
    if (loads.size() < 2) throw Error(cell + ": the kit gives no power table loads for " + output);
    return loads;
  };

  // Record the tree before the run, so later edits do not relabel it
  std::string commit = runCommit(), date = utcNow();
  auto start = std::chrono::steady_clock::now();
  spice::RunStatistics statistics;
  auto cellResults = characterise::characterise(cells, settings, &statistics);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

  fs::create_directories(out);
  fs::create_directories(results);
  int failed = 0;
  boost::json::array cellSummary;
  for (const auto& cell : cellResults) {
    spice::writeText(fs::path(results) / (cell.spec.name + ".json"),
                     boost::json::serialize(characterise::resultJson(cell)) + "\n");
    if (cell.failure.empty()) {
      spice::writeText(fs::path(out) / (cell.spec.name + ".lib"),
                       liberty::writeCellLibrary(info, cell.spec.name,
                                                 liberty::writeCell(characterise::libertyCell(cell), info)));
      std::cerr << "characterise: wrote " << (fs::path(out) / (cell.spec.name + ".lib")).string() << "\n";
    } else {
      ++failed;
      fs::remove(fs::path(out) / (cell.spec.name + ".lib"));
      std::cerr << "characterise: FAILED " << cell.failure << "\n";
    }
    auto simulated = statistics.simulatedByCell.find(cell.spec.name);
    cellSummary.push_back(boost::json::object{
        {"cell", cell.spec.name},
        {"status", cell.failure.empty() ? "pass" : "fail"},
        {"points", cell.points},
        {"simulated", simulated == statistics.simulatedByCell.end() ? 0 : simulated->second}});
  }
  // CPU time of every ngspice process, which are this process's only children here
  rusage children{};
  if (getrusage(RUSAGE_CHILDREN, &children) != 0) throw Error("characterise: getrusage failed");
  double cpuSeconds = children.ru_utime.tv_sec + children.ru_stime.tv_sec +
                      1e-6 * (children.ru_utime.tv_usec + children.ru_stime.tv_usec);

  boost::json::object run{{"commit", commit},
                          {"date", date},
                          {"command", commandLine},
                          {"jobs", jobs},
                          {"wall_seconds", seconds},
                          {"points", statistics.points},
                          {"cached", statistics.cached},
                          {"simulated", statistics.simulated},
                          {"ngspice_runs", statistics.runs},
                          {"window_retries", statistics.windowRetries},
                          {"ngspice_cpu_seconds", cpuSeconds},
                          {"cells", cellSummary}};
  spice::writeText(fs::path(results) / "run.json", boost::json::serialize(run) + "\n");
  std::cerr << "characterise: " << statistics.points << " points, " << statistics.cached << " from the cache, "
            << statistics.simulated << " simulated in " << statistics.runs << " ngspice runs, " << seconds << " s\n";
  return failed ? 1 : 0;
}

int publish(const std::vector<std::string>& args) {
  std::string runFile, from, to;
  std::vector<std::string> cells;
  po::options_description options("vorcc publish");
  options.add_options()("run", po::value(&runFile)->required(), "run.json of a whole run")(
      "from", po::value(&from)->required(), "folder of the cell files")("to", po::value(&to)->required(),
                                                                        "repository folder")(
      "cells", po::value(&cells)->required(), "cells");
  po::positional_options_description positional;
  positional.add("cells", -1);
  po::variables_map values;
  po::store(po::command_line_parser(args).options(options).positional(positional).run(), values);
  po::notify(values);
  auto run = boost::json::parse(spice::readText(runFile)).as_object();
  fs::create_directories(to);
  for (const auto& cell : cells) {
    bool passed = false;
    for (const auto& item : run.at("cells").as_array())
      if (item.at("cell").as_string() == cell && item.at("status").as_string() == "pass") passed = true;
    if (!passed) throw Error(cell + " did not pass in " + runFile);
    fs::path file = fs::path(from) / (cell + ".lib");
    std::string text = spice::readText(file);
    // The run's line stands just above the cell group, so that a merged library keeps it
    auto groups = liberty::cellGroups(text, file.string());
    if (groups.size() != 1) throw Error(file.string() + " holds " + std::to_string(groups.size()) + " cell groups");
    size_t at = text.find(groups.front());
    std::string line = "  /* generated by vorcc characterise (make publish), run " +
                       std::string(run.at("commit").as_string()) + ", " + std::string(run.at("date").as_string()) +
                       ", " + std::to_string(run.at("jobs").as_int64()) + " jobs */\n";
    spice::writeText(fs::path(to) / (cell + ".lib"), text.substr(0, at) + line + text.substr(at));
    std::cerr << "publish: " << cell << "\n";
  }
  return 0;
}

int reportCommand(const std::vector<std::string>& args) {
  std::string kind, runFile, results, signoffFolder, signoffRun, ciLog, ciRun, out, study, studyRun, title, committed,
      kitFile, libertyFile, plots;
  std::vector<std::string> cells, libraryCells, unseen;

  po::options_description options("vorcc report");
  options.add_options()("kind", po::value(&kind)->required(),
                        "first-cells, cells, when-states, kit-median or histograms")(
      "run", po::value(&runFile), "run.json of the whole run")(
      "results", po::value(&results), "folder of the cell result files")(
      "signoff", po::value(&signoffFolder), "signoff output folder")("kit", po::value(&kitFile), "kit Liberty file")(
      "signoff-run", po::value(&signoffRun), "words naming the signoff run")(
      "ci-log", po::value(&ciLog)->default_value(""), ".ci/run output")(
      "ci-run", po::value(&ciRun)->default_value(""), "words naming the CI run")(
      "out", po::value(&out)->required(), "file to write")("cells", po::value(&cells), "cells")(
      "library-cell", po::value(&libraryCells), "cell written to the library, repeated")(
      "study", po::value(&study), "folder of the extraction study's settings")(
      "study-run", po::value(&studyRun), "words naming the study run")(
      "title", po::value(&title), "title of a cells page")("committed", po::value(&committed),
                                                               "folder of the committed cell files")(
      "liberty", po::value(&libertyFile), "merged library of the signoff run")(
      "unseen", po::value(&unseen), "unseen_errors.csv, or a folder to search for them, repeated")(
      "plots", po::value(&plots)->default_value("build/histograms"), "folder of the histogram plots");
  po::positional_options_description positional;
  positional.add("kind", 1).add("cells", -1);
  po::variables_map values;
  po::store(po::command_line_parser(args).options(options).positional(positional).run(), values);
  po::notify(values);

  // Compare each state of each cell with the kit
  if (kind == "when-states") {
    if (kitFile.empty() || results.empty() || runFile.empty() || cells.empty())
      throw Error("when-states needs --kit, --results, --run and the cells");
    auto run = report::readJsonObject(runFile);
    std::cerr << "report: reading " << kitFile << "\n";
    auto library = report::readKitCells(kitFile, cells);
    std::vector<report::CellStates> compared;
    for (const auto& cell : cells)
      compared.push_back(report::compareWithKit(report::readJsonObject(fs::path(results) / (cell + ".json")),
                                                library.cell(cell)));
    spice::writeText(out, report::whenStatesReport(run, fs::path(kitFile).filename().string(), compared));
    std::cerr << "report: wrote " << out << "\n";
    return 0;
  }
  if (signoffFolder.empty()) throw Error(kind + " needs --signoff");
  if (kind == "histograms") {
    if (libertyFile.empty() || unseen.empty() || signoffRun.empty())
      throw Error("histograms needs --liberty, --unseen and --signoff-run");
    auto page =
        report::collectHistograms(signoffFolder, libertyFile, {unseen.begin(), unseen.end()}, signoffRun, plots);
    for (const auto& source : page.sources)
      std::cerr << "report: drew " << report::drawHistograms(source, plots).string() << "\n";
    spice::writeText(out, report::histogramReport(page));
    std::cerr << "report: wrote " << out << "\n";
    return 0;
  }
  if (kind == "kit-median") {
    auto rows = report::readReference(spice::readText(fs::path(signoffFolder) / "models/reference.tt.csv"));
    boost::json::object medians;
    for (const auto& [cell, value] : report::kitMedianByCell(rows)) medians[cell] = value;
    spice::writeText(out, boost::json::serialize(medians) + "\n");
    std::cerr << "report: wrote " << out << "\n";
    return 0;
  }
  if (kind != "first-cells" && kind != "cells") throw Error("unknown report " + kind);
  if (runFile.empty() || results.empty() || signoffRun.empty() || cells.empty())
    throw Error(kind + " needs --run, --results, --signoff-run and the cells");
  if (kind == "cells" && (title.empty() || committed.empty())) throw Error("cells needs --title and --committed");
  report::FirstCellsInput input;
  if (kind == "cells") {
    input.kind = kind;
    input.title = title;
    for (const auto& cell : libraryCells)
      input.committedBytes[cell] = fs::file_size(fs::path(committed) / (cell + ".lib"));
  }
  input.run = boost::json::parse(spice::readText(runFile)).as_object();
  for (const auto& cell : cells)
    input.cells.push_back(boost::json::parse(spice::readText(fs::path(results) / (cell + ".json"))).as_object());
  input.signoff = boost::json::parse(spice::readText(fs::path(signoffFolder) / "report.json"));
  input.reference = report::readReference(spice::readText(fs::path(signoffFolder) / "models/reference.tt.csv"));
  input.signoffRun = signoffRun;
  input.libraryCells = libraryCells;
  if (!study.empty()) {
    if (studyRun.empty()) throw Error("--study needs --study-run");
    for (const auto& entry : fs::directory_iterator(study)) {
      auto file = entry.path() / "kit_median.json";
      if (!entry.is_directory() || !fs::exists(file)) continue;
      boost::json::value medians = boost::json::parse(spice::readText(file));
      for (const auto& [cell, value] : medians.as_object())
        input.study[entry.path().filename().string()][std::string(cell)] = value.to_number<double>();
    }
    if (input.study.empty()) throw Error("no study results in " + study);
    input.studyRun = studyRun;
  }
  if (!ciLog.empty()) {
    if (ciRun.empty()) throw Error("--ci-log needs --ci-run");
    input.ciSteps = report::readStepTimes(spice::readText(ciLog));
    input.ciRun = ciRun;
  }
  spice::writeText(out, report::firstCellsReport(input));
  std::cerr << "report: wrote " << out << "\n";
  return 0;
}

std::string environment(const char* name) {
  const char* value = std::getenv(name);
  return value ? value : "";
}

// Delay and slew of CCS arcs by OpenSTA's own integration: at one point, or
// with --table at every vector's grid point and every point of a points file,
// beside the NLDM lookup at the same point
int ccsPointCommand(const std::vector<std::string>& args) {
  std::string libertyFile, cell, pin, output, edge, pointsFile, sense, when;
  double slew = 0, load = 0;
  bool table = false;
  po::options_description options("vorcc ccs-point");
  options.add_options()("liberty", po::value(&libertyFile)->required(), "merged library")(
      "cell", po::value(&cell)->required(), "cell")("pin", po::value(&pin), "input pin")(
      "output", po::value(&output), "output pin")("slew", po::value(&slew), "input slew, ns")(
      "load", po::value(&load), "load, pF")("edge", po::value(&edge), "output edge: rise or fall")(
      "sense", po::value(&sense), "timing_sense, where the pin pair has two")(
      "when", po::value(&when), "when of a conditional group; without it, the default group")(
      "table", po::bool_switch(&table), "every grid point and point of --points, as CSV")(
      "points", po::value(&pointsFile), "points file for --table (tests/cases/unseen/CELL.toml)");
  po::variables_map values;
  po::store(po::command_line_parser(args).options(options).run(), values);
  po::notify(values);

  // Take the thresholds, derate and VDD from the library itself, as OpenSTA does
  auto header = liberty::readKitHeader(libertyFile, {});
  const liberty::VoltageMap* vdd = nullptr;
  for (const auto& map : header.voltageMaps)
    if (map.name == "VDD") vdd = &map;
  if (!vdd) throw Error("ccs-point: " + libertyFile + " has no VDD voltage_map");
  const characterise::Thresholds thresholds = characterise::thresholdsOf(header);
  auto levels = [&](bool rising) { return characterise::edgeLevels(rising, thresholds); };
  auto library = liberty::readLibrary(libertyFile);
  const auto& model = library.cell(cell);
  auto edgeAt = [&](const liberty::TimingArc& arc, bool rising, double at, double loadAt) {
    const auto& vectors = rising ? arc.currentRise : arc.currentFall;
    if (!vectors)
      throw Error("ccs-point: " + arc.relatedPin + " to " + arc.pin + " has no output_current_" +
                  (rising ? "rise" : "fall"));
    return liberty::ccsEdge(*vectors, at, loadAt, vdd->voltage, rising, levels(rising), thresholds.slewDerate);
  };

  // Print one point
  if (!table) {
    if (pin.empty() || output.empty() || edge.empty() || !values.count("slew") || !values.count("load"))
      throw Error("ccs-point needs --pin, --output, --slew, --load and --edge, or --table");
    if (edge != "rise" && edge != "fall") throw Error("ccs-point: --edge must be rise or fall");
    bool rising = edge == "rise";
    const liberty::TimingArc* chosen = nullptr;
    for (const auto& arc : model.arcs) {
      if (arc.pin != output || arc.relatedPin != pin || arc.when != when) continue;
      if (!sense.empty() && arc.timingSense != sense) continue;
      if (chosen) throw Error("ccs-point: " + pin + " to " + output + " has more than one such group; give --sense");
      chosen = &arc;
    }
    if (!chosen) throw Error("ccs-point: no group " + pin + " to " + output + (when.empty() ? "" : " when " + when));
    auto result = edgeAt(*chosen, rising, slew, load);
    std::printf("delay = %.9g\nslew = %.9g\n", result.delay, result.slew);
    return 0;
  }

  // Print every grid point, then every listed point
  std::printf("kind,pin,output,edge,slew,load,ccs_delay,ccs_slew,nldm_delay,nldm_slew,sense,when\n");
  auto row = [&](const char* kind, const liberty::TimingArc& arc, bool rising, double at, double loadAt) {
    auto result = edgeAt(arc, rising, at, loadAt);
    const auto& delay = rising ? arc.cellRise : arc.cellFall;
    const auto& transition = rising ? arc.riseTransition : arc.fallTransition;
    if (!delay || !transition) throw Error("ccs-point: " + arc.relatedPin + " to " + arc.pin + " has no NLDM table");
    std::printf("%s,%s,%s,%s,%.9g,%.9g,%.9g,%.9g,%.9g,%.9g,%s,\"%s\"\n", kind, arc.relatedPin.c_str(),
                arc.pin.c_str(), rising ? "rise" : "fall", at, loadAt, result.delay, result.slew,
                delay->lookup(at, loadAt), transition->lookup(at, loadAt), arc.timingSense.c_str(), arc.when.c_str());
  };
  for (const auto& arc : model.arcs)
    for (bool rising : {true, false})
      if (const auto& vectors = rising ? arc.currentRise : arc.currentFall)
        for (const auto& vector : vectors->vectors) row("grid", arc, rising, vector.slew, vector.load);
  if (!pointsFile.empty())
    for (const auto& point : characterise::readUnseenPoints(pointsFile, cell))
      for (const auto& arc : model.arcs)
        if (arc.pin == point.output && arc.relatedPin == point.pin)
          for (bool rising : {true, false}) row("point", arc, rising, point.slew, point.load);
  return 0;
}

int unseenCommand(const std::vector<std::string>& args) {
  std::string cell, pointsFile, libertyFile, headerFile, modelHeader, netlist, folder, corner, makePoints, out,
      reportFile;
  int jobs = 1;
  po::options_description options("vorcc unseen");
  options.add_options()("cell", po::value(&cell)->required(), "cell")(
      "points", po::value(&pointsFile), "points file (tests/cases/unseen/CELL.toml)")(
      "liberty", po::value(&libertyFile), "merged library")("header", po::value(&headerFile), "header JSON")(
      "model-header", po::value(&modelHeader)->default_value(environment("SIGNOFF_HEADER")),
      "model header file to include")(
      "netlist", po::value(&netlist)->default_value(environment("SIGNOFF_NETLIST")), "cell netlist")(
      "dir", po::value(&folder)->default_value(environment("SIGNOFF_DIR")), "work folder")(
      "corner", po::value(&corner)->default_value(environment("SIGNOFF_CORNER").empty() ? "tt"
                                                                                       : environment("SIGNOFF_CORNER")),
      "corner")("jobs,j", po::value(&jobs)->default_value(1), "parallel ngspice runs")(
      "make-points", po::value(&makePoints), "write the points from a whole run's result file")(
      "out", po::value(&out), "points file to write")("report", po::value(&reportFile),
                                                          "Markdown table of every point, to write");
  po::variables_map values;
  po::store(po::command_line_parser(args).options(options).run(), values);
  po::notify(values);

  if (!makePoints.empty()) {
    if (out.empty()) throw Error("--make-points needs --out");
    auto result = boost::json::parse(spice::readText(makePoints)).as_object();
    auto run = boost::json::parse(spice::readText(fs::path(makePoints).parent_path() / "run.json")).as_object();
    auto points = characterise::chooseUnseenPoints(result);
    auto checks = characterise::chooseUnseenChecks(result);
    spice::writeText(out, characterise::unseenPointsToml(
                              cell, points, "vorcc unseen --make-points from run " +
                                                std::string(run.at("commit").as_string()) + ", " +
                                                std::string(run.at("date").as_string()), checks));
    std::cerr << "unseen: wrote " << points.size() << " points and " << checks.size() << " timing checks to " << out
              << "\n";
    return 0;
  }
  if (pointsFile.empty() || libertyFile.empty() || headerFile.empty())
    throw Error("unseen needs --points, --liberty and --header");
  if (netlist.empty() || folder.empty())
    throw Error("unseen needs a netlist and a work folder (SIGNOFF_NETLIST and SIGNOFF_DIR in a bench)");

  auto info = loadHeader(headerFile);
  auto points = characterise::readUnseenPoints(pointsFile, cell);
  auto library = liberty::readLibrary(libertyFile);
  const auto& model = library.cell(cell);

  characterise::Settings settings;
  settings.setup = spice::ModelSetup::forCorner(corner);
  fs::path source = VORCC_SOURCE_DIR;
  settings.decks = source / "decks";
  settings.cells = source / "cells";
  settings.netlistFile = netlist;
  // A bench loads the models through signoff's header; a run of its own uses the project's
  if (!modelHeader.empty()) settings.headerText = ".include " + fs::absolute(modelHeader).string();
  settings.runs = fs::path(folder) / "runs";
  settings.cache = fs::path(folder) / "cache";
  settings.jobs = jobs;
  settings.thresholds = characterise::thresholdsOf(info);

  // Simulate each pin pair's points directly, every side state, and judge each
  // written timing group against the slowest of the states its when allows
  std::map<std::pair<std::string, std::string>, std::vector<size_t>> byArc;
  for (size_t k = 0; k < points.size(); ++k) byArc[{points[k].pin, points[k].output}].push_back(k);
  std::vector<characterise::UnseenError> errors;
  for (const auto& [pair, indexes] : byArc) {
    std::vector<std::pair<double, double>> at;
    std::vector<characterise::UnseenPoint> those;
    for (size_t k : indexes) {
      at.push_back({points[k].slew, points[k].load});
      those.push_back(points[k]);
    }
    std::map<std::string, characterise::PinCapacitance> own;
    for (const auto& pin : model.pins)
      if (pin.direction == "output" && pin.riseCapacitance > 0)
        own[pin.name] = {pin.riseCapacitance, pin.fallCapacitance};
    auto direct = characterise::simulateArcs(cell, pair.first, pair.second, at, settings, own);
    size_t groups = 0;
    for (const auto& arc : model.arcs) {
      if (arc.relatedPin != pair.first || arc.pin != pair.second) continue;
      size_t sense = direct.arcs.size();
      for (size_t a = 0; a < direct.arcs.size(); ++a)
        if (arc.timingSense == characterise::senseName(direct.arcs[a].sense) &&
            arc.timingType == characterise::timingTypeName(direct.arcs[a].type))
          sense = a;
      if (sense == direct.arcs.size())
        throw Error("unseen: " + pair.first + " to " + pair.second + " is written " + arc.timingType + " " +
                    arc.timingSense + ", which the function does not give");
      auto states = characterise::statesOfWhen(direct.arcs[sense], arc.when);
      auto found = characterise::compareUnseenGroup(arc, those, direct.slowest(sense, states), settings.setup.vdd,
                                                    settings.thresholds);
      errors.insert(errors.end(), found.begin(), found.end());
      ++groups;
    }
    if (groups == 0) throw Error("unseen: the library has no arc " + pair.first + " to " + pair.second);
  }

  // Search each timing check near its table value, and judge the table against it
  auto checks = characterise::readUnseenChecks(pointsFile, cell);
  if (model.ff && checks.empty()) throw Error("unseen: " + pointsFile + " lists no timing check of the flip-flop " + cell);
  std::vector<characterise::DirectCheck> searches;
  for (const auto& check : checks)
    searches.push_back({check.pin, check.type, check.rising, check.relatedSlew, check.pinSlew,
                        characterise::checkTableValue(model, check)});
  std::optional<double> checkWorst;
  if (!searches.empty()) {
    auto found = characterise::simulateChecks(cell, searches, settings);
    for (size_t k = 0; k < checks.size(); ++k) {
      if (!found[k].value) throw Error("unseen: " + found[k].failure);
      errors.push_back(characterise::compareUnseenCheck(checks[k], *searches[k].guess, *found[k].value));
      checkWorst = std::max(checkWorst.value_or(0.0), errors.back().ofBound);
    }
  }

  double nldm = characterise::worstOf(errors, "nldm"), ccs = characterise::worstOf(errors, "ccs");
  const characterise::UnseenError* worst = &characterise::worstError(errors);
  // A check's point holds the constrained pin's slew where a delay's holds the load
  bool check = worst->model == "check";
  std::printf("* worst: %s %s of %s to %s at slew %.4g ns, %s %.4g %s: model %.4f ns, ngspice %.4f ns\n",
              worst->model.c_str(), worst->figure.c_str(), worst->point.pin.c_str(), worst->point.output.c_str(),
              worst->point.slew, check ? "pin slew" : "load", worst->point.load, check ? "ns" : "pF", worst->modelNs,
              worst->directNs);
  if (!reportFile.empty()) {
    std::string run = "`vorcc unseen --cell " + cell + "` on commit " + runCommit() + ", " + utcNow() + ", with " +
                      (modelHeader.empty() ? std::string("the project's model header") : "the model header " + modelHeader) +
                      ", the netlist " + netlist + " and the library " + libertyFile;
    spice::writeText(reportFile, characterise::unseenReport(cell, errors, run));
  }
  auto grid = characterise::compareGridVectors(model, settings.setup.vdd, settings.thresholds);

  // Keep every figure beside the bench's runs for the error histograms
  std::vector<characterise::UnseenError> all = errors;
  all.insert(all.end(), grid.begin(), grid.end());
  spice::writeText(fs::path(folder) / "unseen_errors.csv", characterise::unseenErrorsCsv(cell, all));
  const characterise::UnseenError& gridWorst = characterise::worstError(grid);
  std::printf("* worst grid vector: %s of %s to %s at slew %.4g ns, load %.4g pF: vector %.5f ns, table %.5f ns\n",
              gridWorst.figure.c_str(), gridWorst.point.pin.c_str(), gridWorst.point.output.c_str(),
              gridWorst.point.slew, gridWorst.point.load, gridWorst.modelNs, gridWorst.directNs);
  std::printf("grid_vectors = %zu\n", grid.size() / 2);
  std::printf("ccs_grid_worst_of_bound = %.6g\n", gridWorst.ofBound);
  std::printf("points = %zu\n", points.size());
  std::printf("slews_decided_by_tie = %zu\n", characterise::slewsDecidedByTie(errors));
  double slowestOnly = 0;
  for (const auto& error : errors) slowestOnly = std::max(slowestOnly, error.slowestOfBound);
  std::printf("slowest_state_worst_of_bound = %.6g\n", slowestOnly);
  std::printf("nldm_worst_of_bound = %.6g\n", nldm);
  std::printf("ccs_worst_of_bound = %.6g\n", ccs);
  if (checkWorst) std::printf("check_worst_of_bound = %.6g\n", *checkWorst);
  std::printf("worst_of_bound = %.6g\n", std::max({nldm, ccs, checkWorst.value_or(0.0)}));
  return 0;
}


// The run line that precedes a cell in a library made of published cell files
std::string publishedRun(const std::string& libertyFile, const std::string& cell) {
  std::string text = spice::readText(libertyFile);
  size_t at = text.find("cell (\"" + cell + "\")");
  if (at == std::string::npos) throw Error(libertyFile + " holds no cell " + cell);
  size_t start = text.rfind("/* generated by vorcc characterise", at);
  if (start == std::string::npos || text.find("cell (", start) != at) return "";
  size_t end = text.find("*/", start);
  return text.substr(start + 3, end - start - 4);
}

int powerCommand(const std::vector<std::string>& args) {
  std::string cell, pointsFile, listedFile, libertyFile, headerFile, modelHeader, netlist, folder, corner, makePoints,
      reportFile;
  int jobs = 1;
  double windowFactor = 3, maxStepPs = 20, guessSteps = 300, floorFj = 0;
  characterise::PowerSettings power;
  po::options_description options("vorcc power");
  options.add_options()("cell", po::value(&cell)->required(), "cell")(
      "points", po::value(&pointsFile), "points file (tests/cases/power/CELL.toml)")(
      "listed", po::value(&listedFile), "hand-written list of points of several cells")(
      "liberty", po::value(&libertyFile), "merged library")("header", po::value(&headerFile), "header JSON")(
      "model-header", po::value(&modelHeader)->default_value(environment("SIGNOFF_HEADER")),
      "model header file to include")(
      "netlist", po::value(&netlist)->default_value(environment("SIGNOFF_NETLIST")), "cell netlist")(
      "dir", po::value(&folder)->default_value(environment("SIGNOFF_DIR")), "work folder")(
      "corner", po::value(&corner)->default_value(environment("SIGNOFF_CORNER").empty() ? "tt"
                                                                                       : environment("SIGNOFF_CORNER")),
      "corner")("jobs,j", po::value(&jobs)->default_value(1), "parallel ngspice runs")(
      "window-factor", po::value(&windowFactor)->default_value(3),
      "window after the edge start, in multiples of the characteriser's first one")(
      "max-step", po::value(&maxStepPs)->default_value(20), "largest time step of a run (ps)")(
      "guess-steps", po::value(&guessSteps)->default_value(300),
      "the characteriser's first window over the largest time step")(
      "floor", po::value(&floorFj)->default_value(0), "floor of the bound (fJ)")(
      "make-points", po::value(&makePoints), "write the points of the library's tables to this file")(
      "report", po::value(&reportFile), "Markdown table of every event, to write");
  po::variables_map values;
  po::store(po::command_line_parser(args).options(options).run(), values);
  po::notify(values);
  if (libertyFile.empty()) throw Error("power needs --liberty");
  auto library = liberty::readLibrary(libertyFile, {cell});
  const auto& model = library.cell(cell);
  fs::path source = VORCC_SOURCE_DIR;

  // Write the points of every table
  if (!makePoints.empty()) {
    auto spec = characterise::readCellSpec(source / "cells" / (cell + ".toml"));
    auto points = characterise::choosePowerPoints(model, spec);
    std::string from = publishedRun(libertyFile, cell);
    std::string by = "vorcc power --make-points on commit " + runCommit() + " from the tables of " +
                     fs::path(libertyFile).filename().string() + (from.empty() ? "" : " (" + from + ")");
    spice::writeText(makePoints, characterise::powerPointsToml(cell, points, by));
    std::cerr << "power: wrote " << points.size() << " points to " << makePoints << "\n";
    return 0;
  }
  if (pointsFile.empty() || headerFile.empty()) throw Error("power needs --points and --header");
  if (netlist.empty() || folder.empty())
    throw Error("power needs a netlist and a work folder (SIGNOFF_NETLIST and SIGNOFF_DIR in a bench)");
  if (!(windowFactor >= 2)) throw Error("power: --window-factor must be at least 2");

  auto info = loadHeader(headerFile);
  auto points = characterise::readPowerPoints(pointsFile, cell);
  size_t listed = 0;
  if (!listedFile.empty()) {
    auto more = characterise::readPowerPoints(listedFile, cell);
    listed = more.size();
    points.insert(points.end(), more.begin(), more.end());
  }

  characterise::Settings settings;
  settings.setup = spice::ModelSetup::forCorner(corner);
  settings.decks = source / "decks";
  settings.cells = source / "cells";
  settings.netlistFile = netlist;
  if (!modelHeader.empty()) settings.headerText = ".include " + fs::absolute(modelHeader).string();
  settings.runs = fs::path(folder) / "runs";
  settings.cache = fs::path(folder) / "cache";
  settings.jobs = jobs;
  settings.thresholds = characterise::thresholdsOf(info);
  power.windowFactor = windowFactor;
  power.maxStep = maxStepPs * 1e-12;
  power.guessSteps = guessSteps;

  // Simulate every event and judge the tables a power tool adds for it
  std::map<std::string, characterise::PinCapacitance> own;
  for (const auto& pin : model.pins)
    if (pin.direction == "output" && pin.riseCapacitance > 0) own[pin.name] = {pin.riseCapacitance, pin.fallCapacitance};
  auto start = std::chrono::steady_clock::now();
  auto energies = characterise::simulatePowerEvents(cell, points, settings, power, own);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  auto figures = characterise::judgePower(model, energies, 0.05, floorFj);

  const auto& worst = characterise::worstPower(figures);
  std::string loads;
  for (const auto& [output, load] : worst.loads) loads += (loads.empty() ? "" : ", ") + output + " " + std::to_string(load) + " pF";
  std::printf("* worst: %s %s %s in %s at slew %.4g ns, loads %s: %s, library %.3f fJ, ngspice %.3f fJ\n",
              cell.c_str(), worst.pin.c_str(), worst.inputRising ? "rising" : "falling",
              worst.state.empty() ? "no side state" : worst.state.c_str(),
              worst.slew, loads.empty() ? "idle" : loads.c_str(), worst.tables.c_str(), worst.libraryFj,
              worst.ngspiceFj);
  if (!reportFile.empty()) {
    std::string run = "`vorcc power --cell " + cell + "` on commit " + runCommit() + ", " + utcNow() + ", with " +
                      (modelHeader.empty() ? std::string("the project's model header") : "the model header " + modelHeader) +
                      ", the netlist " + netlist + " and the library " + libertyFile;
    spice::writeText(reportFile, characterise::powerReport(cell, figures, energies, run, floorFj));
  }
  {
    // Keep every figure beside the bench's runs
    std::string csv = "pin,edge,state,slew_ns,loads_pf,states,library_fj,ngspice_fj,of_bound\n";
    char buffer[200];
    for (const auto& figure : figures) {
      std::string loads;
      for (const auto& [output, load] : figure.loads) loads += (loads.empty() ? "" : " ") + output + "=" + std::to_string(load);
      std::snprintf(buffer, sizeof buffer, ",%.8g,%s,%zu,%.6f,%.6f,%.6g\n", figure.slew, loads.c_str(), figure.states,
                    figure.libraryFj, figure.ngspiceFj, figure.ofBound);
      csv += figure.pin + (figure.inputRising ? ",rise," : ",fall,") + figure.state + buffer;
    }
    spice::writeText(fs::path(folder) / "power_figures.csv", csv);
  }
  characterise::checkPowerCoverage(model, figures);
  size_t quietEvents = 0, inputTables = 0;
  double eventWorst = 0, inputWorst = 0, longest = 0;
  for (const auto& energy : energies) {
    quietEvents += energy.event.moves.empty();
    longest = std::max(longest, energy.window);
  }
  for (const auto& figure : figures) {
    inputTables += figure.quiet;
    (figure.quiet ? inputWorst : eventWorst) = std::max(figure.quiet ? inputWorst : eventWorst, figure.ofBound);
  }
  std::printf("points = %zu\n", points.size());
  std::printf("listed_points = %zu\n", listed);
  std::printf("events = %zu\n", energies.size());
  std::printf("quiet_events = %zu\n", quietEvents);
  std::printf("input_table_figures = %zu\n", inputTables);
  std::printf("longest_window_ns = %.4g\n", longest * 1e9);
  std::printf("simulation_seconds = %.1f\n", seconds);
  std::printf("event_worst_of_bound = %.6g\n", eventWorst);
  if (inputTables) std::printf("input_table_worst_of_bound = %.6g\n", inputWorst);
  std::printf("worst_of_bound = %.6g\n", worst.ofBound);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::cerr << "usage: vorcc header|merge|characterise|publish|report|unseen|power|ccs-point [options]\n";
    return 2;
  }
  std::string command = argv[1];
  std::vector<std::string> args(argv + 2, argv + argc);
  std::string commandLine = "vorcc";
  for (int i = 1; i < argc; ++i) commandLine += std::string(" ") + argv[i];
  try {
    if (command == "header") return header(args);
    if (command == "merge") return merge(args);
    if (command == "characterise") return characteriseCommand(args, commandLine);
    if (command == "publish") return publish(args);
    if (command == "report") return reportCommand(args);
    if (command == "unseen") return unseenCommand(args);
    if (command == "power") return powerCommand(args);
    if (command == "ccs-point") return ccsPointCommand(args);
    std::cerr << "vorcc: unknown command " << command << "\n";
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "vorcc " << command << ": " << error.what() << "\n";
    return 1;
  }
}
