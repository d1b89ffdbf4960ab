// SPEF reader
#include "parasitics/spef.h"

#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>

#include "common/error.h"

namespace vorcc::parasitics {

namespace {

struct Line {
  int number = 0;
  std::vector<std::string> tokens;
};

struct Text {
  std::vector<Line> lines;
  int lastLine = 1;
};

[[noreturn]] void failAt(const std::string& source, int line, const std::string& message) {
  throw Error(source + ":" + std::to_string(line) + ": " + message);
}

// Split into lines of tokens. Comments go, a quoted string stays one token and
// a backslash keeps the next character in its token, so an escaped name such
// as a\/\/b is not taken for a comment.
Text tokenize(const std::string& text, const std::string& source) {
  Text result;
  Line line;
  line.number = 1;
  std::string token;
  int blockStart = 0;
  bool inQuote = false, inLineComment = false, inBlockComment = false;

  auto endToken = [&] {
    if (!token.empty()) line.tokens.push_back(token);
    token.clear();
  };

  for (size_t at = 0; at < text.size(); ++at) {
    char c = text[at];
    char next = at + 1 < text.size() ? text[at + 1] : '\0';
    if (c == '\n') {
      if (inQuote) failAt(source, line.number, "string has no closing quote");
      endToken();
      if (!line.tokens.empty()) result.lines.push_back(line);
      line.tokens.clear();
      ++line.number;
      inLineComment = false;
      continue;
    }
    if (inLineComment) continue;
    if (inBlockComment) {
      if (c == '*' && next == '/') {
        inBlockComment = false;
        ++at;
      }
      continue;
    }
    if (inQuote) {
      token += c;
      if (c == '\\' && next != '\0' && next != '\n') token += text[++at];
      else if (c == '"') inQuote = false;
      continue;
    }
    if (c == '/' && next == '/') {
      endToken();
      inLineComment = true;
      continue;
    }
    if (c == '/' && next == '*') {
      endToken();
      inBlockComment = true;
      blockStart = line.number;
      ++at;
      continue;
    }
    if (std::isspace(static_cast<unsigned char>(c))) {
      endToken();
      continue;
    }
    token += c;
    if (c == '\\' && next != '\0' && next != '\n') token += text[++at];
    else if (c == '"') inQuote = true;
  }
  if (inBlockComment) failAt(source, blockStart, "comment has no closing */");
  if (inQuote) failAt(source, line.number, "string has no closing quote");
  endToken();
  if (!line.tokens.empty()) result.lines.push_back(line);
  result.lastLine = !text.empty() && text.back() == '\n' ? line.number - 1 : line.number;
  return result;
}

bool isKeyword(const std::string& token) {
  return token.size() > 1 && token[0] == '*' && std::isalpha(static_cast<unsigned char>(token[1]));
}

bool isMapIndex(const std::string& token) {
  return token.size() > 1 && token[0] == '*' && std::isdigit(static_cast<unsigned char>(token[1]));
}

std::string upper(std::string text) {
  for (char& c : text) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return text;
}

struct Units {
  std::optional<double> time, capacitance, resistance;
};

// One *CONN pin with its line
struct PinRecord {
  NetPin pin;
  int line = 0;
};

// Nodes of the net being read, each with the line that first names it
struct NetRecord {
  Network network;
  int line = 0;
  std::map<std::string, size_t> index;
  std::vector<int> nodeLines;
  std::set<std::string> pinNames;
  std::vector<PinRecord> pins;
};

class Reader {
 public:
  explicit Reader(const std::string& source) : source_(source) {}

  std::vector<Network> read(const Text& text) {
    std::vector<Network> nets;
    std::set<std::string> names;
    enum class Section { none, nameMap, ports } section = Section::none;
    const std::vector<Line>& lines = text.lines;

    for (size_t at = 0; at < lines.size(); ++at) {
      const Line& line = lines[at];
      const std::string& first = line.tokens[0];

      // Entries of the open header section
      if (!isKeyword(first)) {
        if (section == Section::nameMap) readNameMapEntry(line);
        else if (section == Section::ports) readPortEntry(line);
        else fail(line.number, "unexpected '" + first + "' outside any section");
        continue;
      }
      section = Section::none;

      const std::string keyword = first;
      if (keyword == "*D_NET") {
        checkUnits(line.number);
        Network net = readNet(lines, at, text.lastLine);
        if (!names.insert(net.name).second) fail(line.number, "net " + net.name + " is given twice");
        nets.push_back(std::move(net));
      } else if (keyword == "*NAME_MAP") {
        expectCount(line, 1);
        section = Section::nameMap;
      } else if (keyword == "*PORTS") {
        expectCount(line, 1);
        section = Section::ports;
      } else if (keyword == "*T_UNIT") {
        readUnit(line, units_.time, {{"NS", 1e-9}, {"PS", 1e-12}});
      } else if (keyword == "*C_UNIT") {
        readUnit(line, units_.capacitance, {{"PF", 1e-12}, {"FF", 1e-15}});
      } else if (keyword == "*R_UNIT") {
        readUnit(line, units_.resistance, {{"OHM", 1}, {"KOHM", 1e3}});
      } else if (keyword == "*DELIMITER") {
        expectCount(line, 2);
        if (line.tokens[1].size() != 1) fail(line.number, "delimiter '" + line.tokens[1] + "' is not one character");
        delimiter_ = line.tokens[1][0];
      } else if (keyword == "*SPEF" || keyword == "*DESIGN" || keyword == "*DATE" || keyword == "*VENDOR" ||
                 keyword == "*PROGRAM" || keyword == "*VERSION" || keyword == "*DESIGN_FLOW" ||
                 keyword == "*DIVIDER" || keyword == "*BUS_DELIMITER" || keyword == "*L_UNIT") {
        continue;
      } else {
        fail(line.number, "unknown or unsupported keyword " + keyword);
      }
    }

    if (nets.empty()) fail(text.lastLine, "no *D_NET in the file");
    return nets;
  }

 private:
  [[noreturn]] void fail(int line, const std::string& message) const { failAt(source_, line, message); }

  void expectCount(const Line& line, size_t count) const {
    if (line.tokens.size() != count)
      fail(line.number, line.tokens[0] + " takes " + std::to_string(count - 1) + " field(s), not " +
                            std::to_string(line.tokens.size() - 1));
  }

  double number(const std::string& token, int line, const std::string& what) const {
    double value = 0;
    const char* end = token.data() + token.size();
    auto [stop, error] = std::from_chars(token.data(), end, value);
    if (error != std::errc() || stop != end || !std::isfinite(value))
      fail(line, what + " '" + token + "' is not a number");
    return value;
  }

  // Read "*C_UNIT 1 FF" as farads and the like
  void readUnit(const Line& line, std::optional<double>& unit,
                const std::vector<std::pair<std::string, double>>& words) const {
    const std::string& keyword = line.tokens[0];
    if (unit) fail(line.number, "second " + keyword);
    if (line.tokens.size() != 3) fail(line.number, keyword + " needs a number and a unit");
    double scale = number(line.tokens[1], line.number, keyword + " value");
    if (scale <= 0) fail(line.number, keyword + " value " + line.tokens[1] + " is not positive");
    std::string word = upper(line.tokens[2]);
    for (const auto& [name, factor] : words)
      if (word == name) {
        unit = scale * factor;
        return;
      }
    std::string known;
    for (const auto& entry : words) known += (known.empty() ? "" : " or ") + entry.first;
    fail(line.number, keyword + " unit '" + line.tokens[2] + "' is not " + known);
  }

  void checkUnits(int line) const {
    if (!units_.time) fail(line, "no *T_UNIT before the first *D_NET");
    if (!units_.capacitance) fail(line, "no *C_UNIT before the first *D_NET");
    if (!units_.resistance) fail(line, "no *R_UNIT before the first *D_NET");
  }

  void readNameMapEntry(const Line& line) {
    if (line.tokens.size() != 2 || !isMapIndex(line.tokens[0]))
      fail(line.number, "name map entry must be '*index name'");
    const std::string& index = line.tokens[0];
    for (size_t at = 1; at < index.size(); ++at)
      if (!std::isdigit(static_cast<unsigned char>(index[at])))
        fail(line.number, "name map index '" + index + "' is not a number");
    if (!nameMap_.emplace(index, line.tokens[1]).second) fail(line.number, "name map index " + index + " is given twice");
  }

  // Replace a leading name map index, as in *12 or *12:A
  std::string resolve(const std::string& token, int line) const {
    if (!isMapIndex(token)) return token;
    size_t split = token.find(delimiter_);
    std::string index = token.substr(0, split);
    auto found = nameMap_.find(index);
    if (found == nameMap_.end()) fail(line, "name map has no " + index);
    return found->second + (split == std::string::npos ? "" : token.substr(split));
  }

  PinDirection direction(const std::string& token, int line) const {
    if (token == "I") return PinDirection::input;
    if (token == "O") return PinDirection::output;
    if (token == "B") return PinDirection::bidirectional;
    fail(line, "direction '" + token + "' is not I, O or B");
  }

  // Read the *C, *L and *D fields after a pin's direction, returning the cell
  std::string readPinFields(const Line& line, size_t from) const {
    std::string cell;
    const auto& tokens = line.tokens;
    for (size_t at = from; at < tokens.size();) {
      const std::string& field = tokens[at];
      auto needs = [&](size_t count) {
        if (at + count >= tokens.size()) fail(line.number, field + " needs " + std::to_string(count) + " value(s)");
      };
      if (field == "*C") {
        needs(2);
        number(tokens[at + 1], line.number, "*C coordinate");
        number(tokens[at + 2], line.number, "*C coordinate");
        at += 3;
      } else if (field == "*L") {
        needs(1);
        number(tokens[at + 1], line.number, "*L capacitance");
        at += 2;
      } else if (field == "*D") {
        needs(1);
        cell = resolve(tokens[at + 1], line.number);
        at += 2;
      } else {
        fail(line.number, "unknown pin field '" + field + "'");
      }
    }
    return cell;
  }

  void readPortEntry(const Line& line) const {
    if (line.tokens.size() < 2) fail(line.number, "port entry must be 'name direction'");
    resolve(line.tokens[0], line.number);
    direction(line.tokens[1], line.number);
    readPinFields(line, 2);
  }

  bool onNet(const NetRecord& net, const std::string& node) const {
    if (net.pinNames.count(node)) return true;
    const std::string& name = net.network.name;
    return node.size() > name.size() + 1 && node.compare(0, name.size(), name) == 0 &&
           node[name.size()] == delimiter_;
  }

  size_t nodeOf(NetRecord& net, const std::string& token, int line) const {
    std::string node = resolve(token, line);
    auto found = net.index.find(node);
    if (found != net.index.end()) return found->second;
    if (!onNet(net, node)) fail(line, "node " + node + " is not on net " + net.network.name);
    net.index.emplace(node, net.network.nodes.size());
    net.network.nodes.push_back(node);
    net.nodeLines.push_back(line);
    return net.network.nodes.size() - 1;
  }

  void readConnection(NetRecord& net, const Line& line) const {
    const std::string& kind = line.tokens[0];

    // Internal node with its coordinates
    if (kind == "*N") {
      if (line.tokens.size() < 2) fail(line.number, "*N names no node");
      nodeOf(net, line.tokens[1], line.number);
      readPinFields(line, 2);
      return;
    }

    if (kind != "*P" && kind != "*I") fail(line.number, "unknown keyword " + kind + " in *CONN");
    if (line.tokens.size() < 3) fail(line.number, kind + " needs a name and a direction");
    PinRecord record;
    record.line = line.number;
    record.pin.name = resolve(line.tokens[1], line.number);
    record.pin.port = kind == "*P";
    if (!record.pin.port && record.pin.name.find(delimiter_) == std::string::npos)
      fail(line.number, "instance pin " + record.pin.name + " has no '" + std::string(1, delimiter_) + "'");
    record.pin.direction = direction(line.tokens[2], line.number);
    record.pin.cell = readPinFields(line, 3);
    if (!net.pinNames.insert(record.pin.name).second)
      fail(line.number, "pin " + record.pin.name + " is given twice on net " + net.network.name);
    record.pin.node = nodeOf(net, line.tokens[1], line.number);
    net.pins.push_back(record);
  }

  void readCapacitor(NetRecord& net, const Line& line) const {
    const auto& tokens = line.tokens;
    if (tokens.size() != 3 && tokens.size() != 4)
      fail(line.number, "capacitor must be 'id node value' or 'id node node value'");
    double farads = number(tokens.back(), line.number, "capacitance") * *units_.capacitance;
    if (farads < 0) fail(line.number, "capacitor " + tokens[0] + " has negative value " + tokens.back());

    if (tokens.size() == 3) {
      net.network.capacitors.push_back({nodeOf(net, tokens[1], line.number), farads});
      return;
    }

    // Ground a coupling capacitor at the node of this net
    bool first = onNet(net, resolve(tokens[1], line.number));
    bool second = onNet(net, resolve(tokens[2], line.number));
    if (first && second)
      fail(line.number, "coupling capacitor " + tokens[0] + " joins two nodes of net " + net.network.name);
    if (!first && !second)
      fail(line.number, "node " + resolve(tokens[1], line.number) + " is not on net " + net.network.name +
                            ", nor is " + resolve(tokens[2], line.number));
    net.network.capacitors.push_back({nodeOf(net, tokens[first ? 1 : 2], line.number), farads});
    net.network.couplingCapacitance += farads;
  }

  void readResistor(NetRecord& net, const Line& line) const {
    const auto& tokens = line.tokens;
    if (tokens.size() != 4) fail(line.number, "resistor must be 'id node node value'");
    size_t a = nodeOf(net, tokens[1], line.number);
    size_t b = nodeOf(net, tokens[2], line.number);
    if (a == b) fail(line.number, "resistor " + tokens[0] + " has both ends on node " + net.network.nodes[a]);
    double ohms = number(tokens[3], line.number, "resistance") * *units_.resistance;
    if (ohms <= 0) fail(line.number, "resistor " + tokens[0] + " has value " + tokens[3] + ", which is not positive");
    net.network.resistors.push_back({a, b, ohms});
  }

  Network readNet(const std::vector<Line>& lines, size_t& at, int lastLine) const {
    const Line& header = lines[at];
    if (header.tokens.size() != 3) fail(header.number, "*D_NET must be '*D_NET net total_capacitance'");
    NetRecord net;
    net.line = header.number;
    net.network.name = resolve(header.tokens[1], header.number);
    net.network.totalCapacitance = number(header.tokens[2], header.number, "total capacitance") * *units_.capacitance;
    if (net.network.totalCapacitance < 0)
      fail(header.number, "net " + net.network.name + " has negative total capacitance " + header.tokens[2]);

    enum class Section { none, connections, capacitors, resistors } section = Section::none;
    for (++at; at < lines.size(); ++at) {
      const Line& line = lines[at];
      const std::string& first = line.tokens[0];
      if (first == "*END") {
        expectCount(line, 1);
        return finish(net);
      }
      if (first == "*D_NET" || first == "*R_NET")
        fail(line.number, first + " inside net " + net.network.name + ", which has no *END");
      if (first == "*CONN" || first == "*CAP" || first == "*RES") {
        expectCount(line, 1);
        section = first == "*CONN" ? Section::connections : first == "*CAP" ? Section::capacitors : Section::resistors;
        continue;
      }
      if (section == Section::connections) {
        readConnection(net, line);
        continue;
      }
      if (isKeyword(first)) fail(line.number, "unknown keyword " + first + " in *D_NET " + net.network.name);
      if (section == Section::capacitors) readCapacitor(net, line);
      else if (section == Section::resistors) readResistor(net, line);
      else fail(line.number, "unexpected '" + first + "' before *CONN, *CAP or *RES");
    }
    fail(lastLine, "end of file inside net " + net.network.name + " (line " + std::to_string(net.line) +
                       "), which has no *END");
  }

  // Pick the driver and check that every node reaches it
  Network finish(NetRecord& net) const {
    Network& network = net.network;
    std::vector<size_t> drivers, bidirectionals;
    for (size_t index = 0; index < net.pins.size(); ++index) {
      const NetPin& pin = net.pins[index].pin;
      if (pin.port ? pin.direction == PinDirection::input : pin.direction == PinDirection::output)
        drivers.push_back(index);
      else if (pin.direction == PinDirection::bidirectional)
        bidirectionals.push_back(index);
    }

    // A bidirectional pin drives only a net that nothing else drives
    if (drivers.empty()) drivers = bidirectionals;
    if (drivers.empty()) fail(net.line, "net " + network.name + " has no driver");
    if (drivers.size() > 1) {
      const PinRecord& second = net.pins[drivers[1]];
      fail(second.line, "net " + network.name + " has two drivers, " + net.pins[drivers[0]].pin.name + " and " +
                            second.pin.name);
    }
    network.driver = drivers[0];
    for (const PinRecord& record : net.pins) network.pins.push_back(record.pin);

    // Walk the resistors out from the driver
    std::vector<std::vector<size_t>> neighbours(network.nodes.size());
    for (const Resistor& resistor : network.resistors) {
      neighbours[resistor.a].push_back(resistor.b);
      neighbours[resistor.b].push_back(resistor.a);
    }
    std::vector<bool> reached(network.nodes.size(), false);
    std::vector<size_t> stack{network.pins[network.driver].node};
    reached[stack.back()] = true;
    while (!stack.empty()) {
      size_t node = stack.back();
      stack.pop_back();
      for (size_t next : neighbours[node])
        if (!reached[next]) {
          reached[next] = true;
          stack.push_back(next);
        }
    }
    for (size_t node = 0; node < network.nodes.size(); ++node)
      if (!reached[node])
        fail(net.nodeLines[node], "node " + network.nodes[node] + " of net " + network.name +
                                      " has no resistor path to its driver " + network.pins[network.driver].name);
    return std::move(network);
  }

  std::string source_;
  Units units_;
  std::map<std::string, std::string> nameMap_;
  char delimiter_ = ':';
};

}  // namespace

std::vector<Network> readSpefText(const std::string& text, const std::string& sourceName) {
  return Reader(sourceName).read(tokenize(text, sourceName));
}

std::vector<Network> readSpef(const std::filesystem::path& file) {
  std::ifstream stream(file, std::ios::binary);
  if (!stream) throw Error(file.string() + ": cannot open the SPEF file");
  std::ostringstream text;
  text << stream.rdbuf();
  if (stream.bad()) throw Error(file.string() + ": cannot read the SPEF file");
  return readSpefText(text.str(), file.string());
}

const Network& findNet(const std::vector<Network>& nets, const std::string& name) {
  const Network* found = nullptr;
  for (const Network& net : nets) {
    if (net.name != name) continue;
    if (found) throw Error("net " + name + " is read twice");
    found = &net;
  }
  if (!found) throw Error("no net " + name + " among the " + std::to_string(nets.size()) + " nets read");
  return *found;
}

}
