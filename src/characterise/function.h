// Liberty function expressions
#pragma once
#include <map>
#include <memory>
#include <set>
#include <string>
#include <vector>

namespace vorcc::characterise {

// Parses Liberty's operators: ! and ' (not), ^ (xor), & * and a space (and), | + (or), 0 and 1,
// binding in that order.
// Every combination of levels of the pins, the first pin the most significant
std::vector<std::map<std::string, bool>> allVectors(const std::vector<std::string>& pins);

class Function {
 public:
  explicit Function(const std::string& text);
  bool evaluate(const std::map<std::string, bool>& inputs) const;
  const std::set<std::string>& variables() const { return variables_; }
  const std::string& text() const { return text_; }

  struct Node;

 private:
  std::string text_;
  std::shared_ptr<Node> root_;
  std::set<std::string> variables_;
};

}
