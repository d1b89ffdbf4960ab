// Deck template rendering
#include "spice/template.h"

#include <cstdio>
#include <set>

#include "common/error.h"

namespace vorcc::spice {

std::string render(const std::string& text, const std::map<std::string, std::string>& values) {
  std::string out;
  std::set<std::string> used;
  size_t position = 0;
  while (true) {
    size_t open = text.find("{{", position);
    if (open == std::string::npos) {
      out += text.substr(position);
      break;
    }
    size_t close = text.find("}}", open + 2);
    if (close == std::string::npos) throw Error("template: unterminated {{ at offset " + std::to_string(open));
    out += text.substr(position, open - position);
    std::string name = text.substr(open + 2, close - open - 2);
    auto found = values.find(name);
    if (found == values.end()) throw Error("template: no value for {{" + name + "}}");
    out += found->second;
    used.insert(name);
    position = close + 2;
  }
  for (const auto& [name, value] : values)
    if (!used.count(name)) throw Error("template: value " + name + " is not used");
  return out;
}

std::string spiceNumber(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

}
