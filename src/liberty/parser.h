// Liberty syntax tree
#pragma once
#include <filesystem>
#include <functional>
#include <string>
#include <string_view>
#include <vector>

namespace vorcc::liberty {

// name : value ;
struct Attribute {
  std::string name;
  std::string value;
  bool quoted = false;
  int line = 0;
};

// name (value, value, ...) ;
struct ComplexAttribute {
  std::string name;
  std::vector<std::string> values;
  int line = 0;
};

// type (arguments) { ... }
struct Group {
  std::string type;
  std::vector<std::string> arguments;
  std::vector<Attribute> simple;
  std::vector<ComplexAttribute> complex;
  std::vector<Group> groups;
  int line = 0;

  // First argument, or empty for groups such as timing ()
  const std::string& name() const;

  // The one attribute or child of that name, or null. A second one throws,
  // naming it and its line, rather than leaving a choice between two values.
  const Attribute* findSimple(std::string_view attribute) const;
  const ComplexAttribute* findComplex(std::string_view attribute) const;
  const Group* findChild(std::string_view groupType, std::string_view argument) const;

  std::vector<const ComplexAttribute*> complexAll(std::string_view attribute) const;
  std::vector<const Group*> children(std::string_view groupType) const;

  // Throwing lookups that name the group and its line
  const std::string& requireSimple(std::string_view attribute) const;
  double requireNumber(std::string_view attribute) const;
  const ComplexAttribute& requireComplex(std::string_view attribute) const;
  const Group& requireChild(std::string_view groupType, std::string_view argument) const;

  std::string describe() const;
};

// Decides what a parse keeps. The path runs from the top group to the group
// that holds the statement, and that innermost group is still being filled,
// so only its type, arguments and line are settled. A statement that is not
// kept is still checked for syntax.
struct ParseFilter {
  std::function<bool(const std::vector<const Group*>& path, const std::string& type,
                     const std::vector<std::string>& arguments)>
      keepGroup;
  std::function<bool(const std::vector<const Group*>& path, const std::string& name)> keepAttribute;
};

// Parse text holding exactly one top group (the library)
Group parse(std::string_view text, const std::string& sourceName, const ParseFilter* filter = nullptr);

// Read a Liberty file, gzip-compressed when it ends in .gz
std::string readText(const std::filesystem::path& path);
Group parseFile(const std::filesystem::path& path, const ParseFilter* filter = nullptr);

// Template that a table group names: null for scalar, else the library's one
// group of that name whose type ends in _template
const Group* findTemplate(const Group& library, const Group& table);

double parseNumber(std::string_view text);
std::vector<double> parseNumberList(const std::string& text);

// Rows of a values (...) or index (...) attribute, one per string
std::vector<std::vector<double>> parseNumberRows(const ComplexAttribute& attribute);

}
