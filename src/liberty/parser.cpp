// Liberty tokenizer and parser
#include "liberty/parser.h"

#include <sys/wait.h>

#include <charconv>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <optional>
#include <sstream>

#include "common/error.h"

namespace vorcc::liberty {

namespace {

enum class Kind { Word, String, Open, Close, BraceOpen, BraceClose, Colon, Semicolon, Comma, End };

struct Token {
  Kind kind = Kind::End;
  std::string_view text;
  int line = 0;
  bool escaped = false;
};

bool isBlank(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v'; }

bool isDelimiter(char c) {
  switch (c) {
    case '(': case ')': case '{': case '}': case ':': case ';': case ',': case '"': case '\\':
    case ' ': case '\t': case '\r': case '\n': case '\f': case '\v':
      return true;
    default:
      return false;
  }
}

std::string describeToken(const Token& token) {
  switch (token.kind) {
    case Kind::Word: return "'" + std::string(token.text) + "'";
    case Kind::String: {
      std::string text(token.text.substr(0, 40));
      return "string \"" + text + (token.text.size() > 40 ? "...\"" : "\"");
    }
    case Kind::Open: return "'('";
    case Kind::Close: return "')'";
    case Kind::BraceOpen: return "'{'";
    case Kind::BraceClose: return "'}'";
    case Kind::Colon: return "':'";
    case Kind::Semicolon: return "';'";
    case Kind::Comma: return "','";
    case Kind::End: return "end of input";
  }
  return "token";
}

// Drop line continuations and resolve \" and \\ inside a quoted string
std::string unescape(std::string_view raw) {
  std::string out;
  out.reserve(raw.size());
  for (size_t i = 0; i < raw.size(); ++i) {
    if (raw[i] != '\\') {
      out += raw[i];
      continue;
    }
    size_t next = i + 1;
    while (next < raw.size() && isBlank(raw[next])) ++next;
    if (next < raw.size() && raw[next] == '\n') {
      i = next;
      continue;
    }
    if (i + 1 < raw.size() && (raw[i + 1] == '"' || raw[i + 1] == '\\')) {
      out += raw[i + 1];
      ++i;
      continue;
    }
    out += raw[i];
  }
  return out;
}

class Lexer {
 public:
  Lexer(std::string_view text, const std::string& source) : text_(text), source_(source) {}

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw Error(source_ + ":" + std::to_string(line) + ": " + message);
  }

  Token next() {
    skipBlank();
    if (pos_ >= text_.size()) return {Kind::End, {}, line_, false};

    char c = text_[pos_];
    Kind single = Kind::End;
    switch (c) {
      case '(': single = Kind::Open; break;
      case ')': single = Kind::Close; break;
      case '{': single = Kind::BraceOpen; break;
      case '}': single = Kind::BraceClose; break;
      case ':': single = Kind::Colon; break;
      case ';': single = Kind::Semicolon; break;
      case ',': single = Kind::Comma; break;
      default: break;
    }
    if (single != Kind::End) {
      Token token{single, text_.substr(pos_, 1), line_, false};
      ++pos_;
      return token;
    }

    if (c == '"') return quoted();
    return word();
  }

 private:
  void skipBlank() {
    const size_t size = text_.size();
    while (pos_ < size) {
      char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (isBlank(c)) {
        ++pos_;
      } else if (c == '\\') {
        size_t next = pos_ + 1;
        while (next < size && isBlank(text_[next])) ++next;
        if (next >= size || text_[next] != '\n') fail(line_, "backslash that does not continue a line");
        ++line_;
        pos_ = next + 1;
      } else if (c == '/' && pos_ + 1 < size && text_[pos_ + 1] == '*') {
        size_t end = text_.find("*/", pos_ + 2);
        if (end == std::string_view::npos) fail(line_, "comment opened here is never closed");
        for (size_t i = pos_; i < end; ++i)
          if (text_[i] == '\n') ++line_;
        pos_ = end + 2;
      } else if (c == '/' && pos_ + 1 < size && text_[pos_ + 1] == '/') {
        size_t end = text_.find('\n', pos_);
        pos_ = end == std::string_view::npos ? size : end;
      } else {
        break;
      }
    }
  }

  // A raw newline ends the search, so a missing quote is reported where it is
  // rather than at the next quote further down the file.
  Token quoted() {
    const size_t size = text_.size();
    const int start = line_;
    const size_t begin = ++pos_;
    bool escaped = false;
    while (true) {
      if (pos_ >= size) fail(start, "string opened here is never closed");
      char c = text_[pos_];
      if (c == '"') break;
      if (c == '\n') fail(start, "string opened here is not closed on its line");
      if (c == '\\') {
        escaped = true;
        size_t next = pos_ + 1;
        while (next < size && isBlank(text_[next])) ++next;
        if (next < size && text_[next] == '\n') {
          ++line_;
          pos_ = next + 1;
        } else {
          pos_ += 2;
        }
        continue;
      }
      ++pos_;
    }
    Token token{Kind::String, text_.substr(begin, pos_ - begin), start, escaped};
    ++pos_;
    return token;
  }

  // Colons inside brackets belong to the word, as in D[3:0]
  Token word() {
    const size_t size = text_.size();
    const size_t begin = pos_;
    int depth = 0;
    while (pos_ < size) {
      char c = text_[pos_];
      if (c == '[') {
        ++depth;
      } else if (c == ']') {
        if (depth > 0) --depth;
      } else if (c == ':' && depth > 0) {
      } else if (isDelimiter(c)) {
        break;
      } else if (c == '/' && pos_ + 1 < size && (text_[pos_ + 1] == '*' || text_[pos_ + 1] == '/')) {
        break;
      }
      ++pos_;
    }
    return {Kind::Word, text_.substr(begin, pos_ - begin), line_, false};
  }

  std::string_view text_;
  size_t pos_ = 0;
  int line_ = 1;
  const std::string& source_;
};

class Parser {
 public:
  Parser(std::string_view text, const std::string& source, const ParseFilter* filter)
      : lexer_(text, source), filter_(filter) {
    advance();
  }

  Group parseTop() {
    std::optional<Group> top;
    while (current_.kind != Kind::End) {
      if (current_.kind != Kind::Word)
        lexer_.fail(current_.line, "expected a group, found " + describeToken(current_));
      Token type = current_;
      advance();
      if (current_.kind != Kind::Open)
        lexer_.fail(type.line, "expected '(' after '" + std::string(type.text) + "'");
      advance();
      std::vector<std::string> arguments = parseArguments(type, true);
      if (current_.kind != Kind::BraceOpen)
        lexer_.fail(type.line, "top-level statement '" + std::string(type.text) + "' is not a group");
      if (top) lexer_.fail(type.line, "second top-level group '" + std::string(type.text) + "'");
      advance();

      Group group;
      group.type = std::string(type.text);
      group.arguments = std::move(arguments);
      group.line = type.line;
      path_.push_back(&group);
      parseBody(&group, group.type, group.line);
      path_.pop_back();
      top = std::move(group);
    }
    if (!top) lexer_.fail(current_.line, "no group found");
    return std::move(*top);
  }

 private:
  void advance() { current_ = lexer_.next(); }

  static std::string valueOf(const Token& token) {
    if (token.kind == Kind::String && token.escaped) return unescape(token.text);
    return std::string(token.text);
  }

  bool keepGroup(const std::string& type, const std::vector<std::string>& arguments) const {
    return !filter_ || !filter_->keepGroup || filter_->keepGroup(path_, type, arguments);
  }

  bool keepAttribute(const std::string& name) const {
    return !filter_ || !filter_->keepAttribute || filter_->keepAttribute(path_, name);
  }

  // Statements up to the closing brace; a null target checks syntax only
  void parseBody(Group* target, const std::string& type, int openLine) {
    while (true) {
      switch (current_.kind) {
        case Kind::BraceClose:
          advance();
          return;
        case Kind::End:
          lexer_.fail(current_.line, "input ends inside group '" + type + "' opened at line " +
                                         std::to_string(openLine));
        case Kind::Word:
          parseStatement(target);
          break;
        default:
          lexer_.fail(current_.line, "unexpected " + describeToken(current_) + " inside group '" + type +
                                         "' opened at line " + std::to_string(openLine));
      }
    }
  }

  void parseStatement(Group* target) {
    const Token name = current_;
    advance();

    // Read name : value ;
    if (current_.kind == Kind::Colon) {
      advance();
      if (current_.kind != Kind::Word && current_.kind != Kind::String)
        lexer_.fail(name.line, "attribute '" + std::string(name.text) + "' has no value (found " +
                                   describeToken(current_) + ")");
      const Token value = current_;
      advance();
      if (current_.kind != Kind::Semicolon)
        lexer_.fail(name.line, "missing ';' after attribute '" + std::string(name.text) + "' (found " +
                                   describeToken(current_) + " at line " + std::to_string(current_.line) + ")");
      advance();
      if (target) {
        std::string attributeName(name.text);
        if (keepAttribute(attributeName))
          target->simple.push_back(
              {std::move(attributeName), valueOf(value), value.kind == Kind::String, name.line});
      }
      return;
    }

    if (current_.kind != Kind::Open)
      lexer_.fail(name.line, "expected ':' or '(' after '" + std::string(name.text) + "', found " +
                                 describeToken(current_));
    advance();
    std::vector<std::string> arguments = parseArguments(name, target != nullptr);

    // Read name (values) ;
    if (current_.kind == Kind::Semicolon) {
      advance();
      if (target) {
        std::string attributeName(name.text);
        if (keepAttribute(attributeName))
          target->complex.push_back({std::move(attributeName), std::move(arguments), name.line});
      }
      return;
    }

    // Read type (arguments) { ... }
    if (current_.kind == Kind::BraceOpen) {
      advance();
      std::string type(name.text);
      if (!target || !keepGroup(type, arguments)) {
        parseBody(nullptr, type, name.line);
        return;
      }
      Group child;
      child.type = std::move(type);
      child.arguments = std::move(arguments);
      child.line = name.line;
      path_.push_back(&child);
      parseBody(&child, child.type, child.line);
      path_.pop_back();
      target->groups.push_back(std::move(child));
      return;
    }

    lexer_.fail(name.line, "missing ';' or '{' after '" + std::string(name.text) + " (...)' (found " +
                               describeToken(current_) + " at line " + std::to_string(current_.line) + ")");
  }

  // Comma-separated values up to and including ')'
  std::vector<std::string> parseArguments(const Token& name, bool keep) {
    std::vector<std::string> values;
    if (current_.kind == Kind::Close) {
      advance();
      return values;
    }
    while (true) {
      if (current_.kind != Kind::Word && current_.kind != Kind::String)
        lexer_.fail(current_.line, "expected a value in '" + std::string(name.text) + " (...)' opened at line " +
                                       std::to_string(name.line) + ", found " + describeToken(current_));
      if (keep) values.push_back(valueOf(current_));
      advance();
      if (current_.kind == Kind::Comma) {
        advance();
        continue;
      }
      if (current_.kind == Kind::Close) {
        advance();
        return values;
      }
      lexer_.fail(current_.line, "expected ',' or ')' in '" + std::string(name.text) + " (...)' opened at line " +
                                     std::to_string(name.line) + ", found " + describeToken(current_));
    }
  }

  Lexer lexer_;
  Token current_;
  const ParseFilter* filter_;
  std::vector<const Group*> path_;
};

std::string_view trim(std::string_view text) {
  size_t begin = 0;
  size_t end = text.size();
  while (begin < end && (isBlank(text[begin]) || text[begin] == '\n')) ++begin;
  while (end > begin && (isBlank(text[end - 1]) || text[end - 1] == '\n')) --end;
  return text.substr(begin, end - begin);
}

std::string quoteForShell(const std::string& text) {
  std::string out = "'";
  for (char c : text) {
    if (c == '\'')
      out += "'\\''";
    else
      out += c;
  }
  return out + "'";
}

std::string readGzip(const std::filesystem::path& path) {
  const std::string command = "gzip -dc -- " + quoteForShell(path.string());
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) throw Error("cannot start gzip for " + path.string());
  std::string text;
  char buffer[1 << 16];
  size_t count;
  while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0) text.append(buffer, count);
  int status = pclose(pipe);
  if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
    throw Error("gzip failed to expand " + path.string());
  return text;
}

}

const std::string& Group::name() const {
  static const std::string empty;
  return arguments.empty() ? empty : arguments.front();
}

const Attribute* Group::findSimple(std::string_view attribute) const {
  const Attribute* found = nullptr;
  for (const Attribute& entry : simple) {
    if (entry.name != attribute) continue;
    if (found) throw Error("line " + std::to_string(entry.line) + ": second '" + entry.name + "' in " + describe());
    found = &entry;
  }
  return found;
}

const ComplexAttribute* Group::findComplex(std::string_view attribute) const {
  const ComplexAttribute* found = nullptr;
  for (const ComplexAttribute& entry : complex) {
    if (entry.name != attribute) continue;
    if (found)
      throw Error("line " + std::to_string(entry.line) + ": second '" + entry.name + " (...)' in " + describe());
    found = &entry;
  }
  return found;
}

std::vector<const ComplexAttribute*> Group::complexAll(std::string_view attribute) const {
  std::vector<const ComplexAttribute*> found;
  for (const ComplexAttribute& entry : complex)
    if (entry.name == attribute) found.push_back(&entry);
  return found;
}

std::vector<const Group*> Group::children(std::string_view groupType) const {
  std::vector<const Group*> found;
  for (const Group& child : groups)
    if (child.type == groupType) found.push_back(&child);
  return found;
}

const Group* Group::findChild(std::string_view groupType, std::string_view argument) const {
  const Group* found = nullptr;
  for (const Group& child : groups) {
    if (child.type != groupType || child.name() != argument) continue;
    if (found) throw Error("second " + child.describe() + " in " + describe());
    found = &child;
  }
  return found;
}

std::string Group::describe() const {
  std::string text = type + " (";
  for (size_t i = 0; i < arguments.size(); ++i) text += (i ? ", " : "") + arguments[i];
  return text + ") at line " + std::to_string(line);
}

const std::string& Group::requireSimple(std::string_view attribute) const {
  const Attribute* found = findSimple(attribute);
  if (!found) throw Error(describe() + " has no attribute '" + std::string(attribute) + "'");
  return found->value;
}

double Group::requireNumber(std::string_view attribute) const {
  const Attribute* found = findSimple(attribute);
  if (!found) throw Error(describe() + " has no attribute '" + std::string(attribute) + "'");
  try {
    return parseNumber(found->value);
  } catch (const Error& error) {
    throw Error("line " + std::to_string(found->line) + ": attribute '" + found->name + "': " + error.what());
  }
}

const ComplexAttribute& Group::requireComplex(std::string_view attribute) const {
  const ComplexAttribute* found = findComplex(attribute);
  if (!found) throw Error(describe() + " has no attribute '" + std::string(attribute) + " (...)'");
  return *found;
}

const Group& Group::requireChild(std::string_view groupType, std::string_view argument) const {
  const Group* found = findChild(groupType, argument);
  if (!found)
    throw Error(describe() + " has no group " + std::string(groupType) + " (" + std::string(argument) + ")");
  return *found;
}

const Group* findTemplate(const Group& library, const Group& table) {
  const std::string& name = table.name();
  if (name.empty()) throw Error(table.describe() + " names no template");
  if (name == "scalar") return nullptr;

  // Find the one template of that name
  const Group* found = nullptr;
  for (const Group& child : library.groups) {
    const std::string& type = child.type;
    if (type.size() <= 9 || type.compare(type.size() - 9, 9, "_template") != 0 || child.name() != name) continue;
    if (found) throw Error("template '" + name + "' is defined twice, by " + found->describe() + " and " + child.describe());
    found = &child;
  }
  if (!found) throw Error(table.describe() + " names template '" + name + "', which is not defined");
  return found;
}

Group parse(std::string_view text, const std::string& sourceName, const ParseFilter* filter) {
  Parser parser(text, sourceName, filter);
  return parser.parseTop();
}

std::string readText(const std::filesystem::path& path) {
  std::error_code code;
  if (!std::filesystem::is_regular_file(path, code)) throw Error("Liberty file not found: " + path.string());
  if (path.extension() == ".gz") return readGzip(path);

  std::ifstream stream(path, std::ios::binary);
  if (!stream) throw Error("cannot open " + path.string());
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  if (stream.bad()) throw Error("cannot read " + path.string());
  return std::move(buffer).str();
}

Group parseFile(const std::filesystem::path& path, const ParseFilter* filter) {
  const std::string text = readText(path);
  return parse(text, path.string(), filter);
}

double parseNumber(std::string_view text) {
  std::string_view body = trim(text);
  std::string_view digits = body;
  if (!digits.empty() && digits.front() == '+') digits.remove_prefix(1);
  double value = 0;
  auto [end, code] = std::from_chars(digits.data(), digits.data() + digits.size(), value);
  if (digits.empty() || code != std::errc() || end != digits.data() + digits.size() || !std::isfinite(value))
    throw Error("not a number: '" + std::string(text) + "'");
  return value;
}

std::vector<double> parseNumberList(const std::string& text) {
  if (trim(text).empty()) throw Error("empty number list");
  std::vector<double> numbers;
  std::string_view rest(text);
  while (true) {
    size_t comma = rest.find(',');
    std::string_view item = rest.substr(0, comma);
    if (trim(item).empty()) throw Error("empty entry in number list '" + text + "'");
    try {
      numbers.push_back(parseNumber(item));
    } catch (const Error&) {
      throw Error("not a number: '" + std::string(trim(item)) + "' in list '" + text + "'");
    }
    if (comma == std::string_view::npos) break;
    rest.remove_prefix(comma + 1);
  }
  return numbers;
}

std::vector<std::vector<double>> parseNumberRows(const ComplexAttribute& attribute) {
  if (attribute.values.empty())
    throw Error("line " + std::to_string(attribute.line) + ": " + attribute.name + " () holds no numbers");
  std::vector<std::vector<double>> rows;
  rows.reserve(attribute.values.size());
  for (const std::string& row : attribute.values) {
    try {
      rows.push_back(parseNumberList(row));
    } catch (const Error& error) {
      throw Error("line " + std::to_string(attribute.line) + ": " + attribute.name + ": " + error.what());
    }
  }
  return rows;
}

}
