// Liberty function expressions
#include "characterise/function.h"

#include <cctype>
#include <vector>

#include "common/error.h"

namespace vorcc::characterise {

struct Function::Node {
  char kind;  // v variable, c constant, ! not, & and, | or, ^ xor
  std::string name;
  bool constant = false;
  std::shared_ptr<Node> left, right;
};

namespace {

using NodePtr = std::shared_ptr<Function::Node>;

class Parser {
 public:
  Parser(const std::string& text, std::set<std::string>& variables) : text_(text), variables_(variables) {}

  NodePtr parse() {
    NodePtr node = parseOr();
    skipSpace();
    if (position_ != text_.size()) fail("unexpected '" + std::string(1, text_[position_]) + "'");
    return node;
  }

 private:
  void fail(const std::string& why) const {
    throw Error("function \"" + text_ + "\": " + why + " at column " + std::to_string(position_ + 1));
  }
  void skipSpace() {
    while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
  }
  bool startsOperand() {
    skipSpace();
    if (position_ >= text_.size()) return false;
    char c = text_[position_];
    return c == '(' || c == '!' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  }
  static NodePtr make(char kind, NodePtr left, NodePtr right = nullptr) {
    auto node = std::make_shared<Function::Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
  }
  NodePtr parseOr() {
    NodePtr node = parseAnd();
    while (true) {
      skipSpace();
      if (position_ < text_.size() && (text_[position_] == '|' || text_[position_] == '+')) {
        ++position_;
        node = make('|', node, parseAnd());
      } else {
        return node;
      }
    }
  }
  NodePtr parseXor() {
    NodePtr node = parseNot();
    while (true) {
      skipSpace();
      if (position_ < text_.size() && text_[position_] == '^') {
        ++position_;
        node = make('^', node, parseNot());
      } else {
        return node;
      }
    }
  }
  NodePtr parseAnd() {
    NodePtr node = parseXor();
    while (true) {
      skipSpace();
      if (position_ < text_.size() && (text_[position_] == '&' || text_[position_] == '*')) {
        ++position_;
        node = make('&', node, parseXor());
      } else if (startsOperand()) {
        node = make('&', node, parseXor());
      } else {
        return node;
      }
    }
  }
  NodePtr parseNot() {
    skipSpace();
    if (position_ < text_.size() && text_[position_] == '!') {
      ++position_;
      return make('!', parseNot());
    }
    NodePtr node = parsePrimary();
    while (true) {
      skipSpace();
      if (position_ < text_.size() && text_[position_] == '\'') {
        ++position_;
        node = make('!', node);
      } else {
        return node;
      }
    }
  }
  NodePtr parsePrimary() {
    skipSpace();
    if (position_ >= text_.size()) fail("expression ends early");
    char c = text_[position_];
    if (c == '(') {
      ++position_;
      NodePtr node = parseOr();
      skipSpace();
      if (position_ >= text_.size() || text_[position_] != ')') fail("missing ')'");
      ++position_;
      return node;
    }
    if (std::isalnum(static_cast<unsigned char>(c)) || c == '_') {
      size_t start = position_;
      while (position_ < text_.size() &&
             (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
        ++position_;
      auto node = std::make_shared<Function::Node>();
      std::string word = text_.substr(start, position_ - start);
      if (word == "0" || word == "1") {
        node->kind = 'c';
        node->constant = word == "1";
      } else {
        if (std::isdigit(static_cast<unsigned char>(word[0]))) fail("bad name " + word);
        node->kind = 'v';
        node->name = word;
        variables_.insert(word);
      }
      return node;
    }
    fail("unexpected '" + std::string(1, c) + "'");
    return nullptr;
  }

  const std::string& text_;
  std::set<std::string>& variables_;
  size_t position_ = 0;
};

bool evaluateNode(const Function::Node& node, const std::map<std::string, bool>& inputs) {
  switch (node.kind) {
    case 'c': return node.constant;
    case 'v': {
      auto found = inputs.find(node.name);
      if (found == inputs.end()) throw Error("function: no value for " + node.name);
      return found->second;
    }
    case '!': return !evaluateNode(*node.left, inputs);
    // Evaluate both sides, so that a missing input is caught whatever the other side gives
    case '&': {
      bool left = evaluateNode(*node.left, inputs), right = evaluateNode(*node.right, inputs);
      return left && right;
    }
    case '|': {
      bool left = evaluateNode(*node.left, inputs), right = evaluateNode(*node.right, inputs);
      return left || right;
    }
    case '^': return evaluateNode(*node.left, inputs) != evaluateNode(*node.right, inputs);
  }
  throw Error("function: bad node");
}

}

Function::Function(const std::string& text) : text_(text) {
  if (text.find_first_not_of(" \t") == std::string::npos) throw Error("function is empty");
  Parser parser(text_, variables_);
  root_ = parser.parse();
}

bool Function::evaluate(const std::map<std::string, bool>& inputs) const { return evaluateNode(*root_, inputs); }

std::vector<std::map<std::string, bool>> allVectors(const std::vector<std::string>& pins) {
  if (pins.size() > 16) throw Error("too many inputs to enumerate");
  std::vector<std::map<std::string, bool>> vectors;
  for (unsigned code = 0; code < (1u << pins.size()); ++code) {
    std::map<std::string, bool> vector;
    for (size_t i = 0; i < pins.size(); ++i) vector[pins[i]] = (code >> (pins.size() - 1 - i)) & 1u;
    vectors.push_back(vector);
  }
  return vectors;
}

}
