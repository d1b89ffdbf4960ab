// Cell descriptions
#include "characterise/cell.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <fstream>
#include <sstream>

#include "common/error.h"
#include "spice/hash.h"

namespace vorcc::characterise {

CellSpec readCellSpec(const std::filesystem::path& file) {
  toml::table table;
  try {
    table = toml::parse_file(file.string());
  } catch (const toml::parse_error& error) {
    throw Error(file.string() + ": " + std::string(error.description()));
  }
  CellSpec cell;
  auto name = table["cell"].value<std::string>();
  if (!name) throw Error(file.string() + ": no cell name");
  cell.name = *name;
  auto inputs = table["inputs"].as_array();
  if (!inputs || inputs->empty()) throw Error(file.string() + ": no inputs");
  for (const auto& input : *inputs) {
    auto pin = input.value<std::string>();
    if (!pin) throw Error(file.string() + ": an input is not a string");
    cell.inputs.push_back(*pin);
  }
  auto outputs = table["output"].as_array();
  if (!outputs || outputs->empty()) throw Error(file.string() + ": no output");
  for (const auto& output : *outputs) {
    auto group = output.as_table();
    if (!group) throw Error(file.string() + ": an output is not a table");
    auto pin = (*group)["name"].value<std::string>();
    auto function = (*group)["function"].value<std::string>();
    if (!pin || !function) throw Error(file.string() + ": an output lacks its name or function");
    cell.outputs.push_back({*pin, Function(*function), std::nullopt});
    if (auto off = (*group)["three_state"].value<std::string>()) cell.outputs.back().threeState = Function(*off);
    for (const auto& [key, value] : *group) {
      std::string word(key.str());
      if (word != "name" && word != "function" && word != "three_state")
        throw Error(file.string() + ": unknown key " + word + " of output " + *pin);
      (void)value;
    }
  }
  if (auto window = table["window_kohm"].value<double>()) {
    if (*window <= 0) throw Error(file.string() + ": window_kohm must be positive");
    cell.windowKohm = *window;
  }
  if (auto ff = table["ff"].as_table()) {
    FlipFlop flop;
    if (auto state = (*ff)["state"].as_array()) {
      if (state->size() != 2 || !(*state)[0].value<std::string>() || !(*state)[1].value<std::string>())
        throw Error(file.string() + ": ff state must name two variables");
      flop.state = *(*state)[0].value<std::string>();
      flop.stateNegated = *(*state)[1].value<std::string>();
    }
    auto clock = (*ff)["clocked_on"].value<std::string>();
    auto next = (*ff)["next_state"].value<std::string>();
    if (!clock || !next) throw Error(file.string() + ": ff lacks clocked_on or next_state");
    flop.clockedOn = *clock;
    flop.nextState = Function(*next);
    if (auto clear = (*ff)["clear"].value<std::string>()) flop.clear = Function(*clear);
    for (const auto& [key, value] : *ff) {
      std::string word(key.str());
      if (word != "state" && word != "clocked_on" && word != "next_state" && word != "clear")
        throw Error(file.string() + ": unknown key " + word + " of ff");
      (void)value;
    }
    cell.ff = flop;
  }
  for (const auto& [key, value] : table) {
    std::string word(key.str());
    if (word != "cell" && word != "inputs" && word != "output" && word != "window_kohm" && word != "ff")
      throw Error(file.string() + ": unknown key " + word);
    (void)value;
  }
  return cell;
}

std::vector<std::vector<std::string>> subcktLines(const std::string& spiceText, const std::string& cell) {
  std::istringstream text(spiceText);
  std::vector<std::vector<std::string>> lines;
  bool inside = false;
  for (std::string line; std::getline(text, line);) {
    std::istringstream words(line);
    std::vector<std::string> tokens;
    for (std::string word; words >> word;) tokens.push_back(word);
    if (tokens.empty() || tokens[0][0] == '*') continue;
    std::string head = tokens[0];
    std::transform(head.begin(), head.end(), head.begin(), ::tolower);
    if (!inside) {
      inside = head == ".subckt" && tokens.size() > 1 && tokens[1] == cell;
      if (inside) lines.push_back(tokens);
      continue;
    }
    if (head == ".ends") break;
    if (head == "+") lines.back().insert(lines.back().end(), tokens.begin() + 1, tokens.end());
    else lines.push_back(tokens);
  }
  return lines;
}

std::vector<std::string> subcktPorts(const std::string& spiceText, const std::string& cell) {
  auto lines = subcktLines(spiceText, cell);
  if (lines.empty()) throw Error("no .subckt " + cell);
  std::vector<std::string> ports(lines.front().begin() + 2, lines.front().end());
  if (ports.empty()) throw Error(".subckt " + cell + " has no ports");
  return ports;
}

double lefArea(const std::filesystem::path& lef, const std::string& cell) {
  std::istringstream lines(spice::readText(lef));
  std::string line;
  bool inside = false;
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::string first;
    words >> first;
    if (first == "MACRO") {
      std::string name;
      words >> name;
      inside = name == cell;
    } else if (inside && first == "SIZE") {
      double width = 0, height = 0;
      std::string by;
      if (!(words >> width >> by >> height) || by != "BY" || width <= 0 || height <= 0)
        throw Error(lef.string() + ": bad SIZE of " + cell);
      return width * height;
    } else if (inside && first == "END") {
      std::string name;
      if ((words >> name) && name == cell) break;
    }
  }
  throw Error(lef.string() + ": no SIZE for " + cell);
}

void checkCell(const CellSpec& cell) {
  std::vector<std::string> signals = cell.inputs;
  for (const auto& output : cell.outputs) signals.push_back(output.name);
  for (const auto& supply : supplyPins()) signals.push_back(supply);
  for (const auto& pin : signals)
    if (std::find(cell.ports.begin(), cell.ports.end(), pin) == cell.ports.end())
      throw Error(cell.name + ": pin " + pin + " is not a port of the netlist");
  if (signals.size() != cell.ports.size())
    throw Error(cell.name + ": the netlist has " + std::to_string(cell.ports.size()) + " ports, the description " +
                std::to_string(signals.size()));
  auto isInput = [&](const std::string& pin) {
    return std::find(cell.inputs.begin(), cell.inputs.end(), pin) != cell.inputs.end();
  };
  if (cell.ff) {
    const FlipFlop& ff = *cell.ff;
    if (!isInput(ff.clockedOn)) throw Error(cell.name + ": ff clocked_on " + ff.clockedOn + " is no input");
    for (const auto* function : {&ff.nextState, &ff.clear})
      if (*function)
        for (const auto& variable : (*function)->variables())
          if (!isInput(variable) || variable == ff.clockedOn)
            throw Error(cell.name + ": ff names " + variable + " in \"" + (*function)->text() +
                        "\", which is no data input");
    for (const auto& output : cell.outputs) {
      if (output.threeState) throw Error(cell.name + ": a flip-flop with a three-state output");
      const auto& variables = output.function.variables();
      if (variables.empty() || std::any_of(variables.begin(), variables.end(), [&](const std::string& variable) {
            return variable != ff.state && variable != ff.stateNegated;
          }))
        throw Error(cell.name + ": function of " + output.name + " must name only " + ff.state + " or " +
                    ff.stateNegated);
    }
    return;
  }
  for (const auto& output : cell.outputs) {
    for (const auto& variable : output.function.variables())
      if (!isInput(variable))
        throw Error(cell.name + ": function of " + output.name + " names " + variable + ", which is no input");
    if (!output.threeState) continue;
    for (const auto& variable : output.threeState->variables())
      if (std::find(cell.inputs.begin(), cell.inputs.end(), variable) == cell.inputs.end())
        throw Error(cell.name + ": three_state of " + output.name + " names " + variable + ", which is no input");
  }
  size_t threeState = 0;
  for (const auto& output : cell.outputs) threeState += output.threeState ? 1 : 0;
  // The three-state deck templates name one output's preset and pull
  if (threeState > 1) throw Error(cell.name + ": more than one three-state output");
}

}
