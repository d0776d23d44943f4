#include "charact/logic.h"

#include <cctype>
#include <stdexcept>
#include <vector>

namespace ubtau::charact {

struct LogicFunction::Node {
  enum class Kind { constant, variable, notOp, andOp, orOp, xorOp } kind;
  bool constant = false;
  std::string name;
  std::unique_ptr<Node> left, right;
};

namespace {

using Node = LogicFunction::Node;

class Parser {
 public:
  Parser(const std::string& text, std::set<std::string>& variables) : text_(text), variables_(variables) {}

  std::unique_ptr<Node> parse() {
    auto node = parseOr();
    skipBlanks();
    if (position_ != text_.size())
      fail("unexpected '" + std::string(1, text_[position_]) + "'");
    return node;
  }

 private:
  void skipBlanks() {
    while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
      ++position_;
  }

  bool peek(char c) {
    skipBlanks();
    return position_ < text_.size() && text_[position_] == c;
  }

  [[noreturn]] void fail(const std::string& what) const {
    throw std::runtime_error("function \"" + text_ + "\": " + what);
  }

  static std::unique_ptr<Node> binary(Node::Kind kind, std::unique_ptr<Node> left, std::unique_ptr<Node> right) {
    auto node = std::make_unique<Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
  }

  std::unique_ptr<Node> parseOr() {
    auto node = parseXor();
    while (peek('|') || peek('+')) {
      ++position_;
      node = binary(Node::Kind::orOp, std::move(node), parseXor());
    }
    return node;
  }

  std::unique_ptr<Node> parseXor() {
    auto node = parseAnd();
    while (peek('^')) {
      ++position_;
      node = binary(Node::Kind::xorOp, std::move(node), parseAnd());
    }
    return node;
  }

  // A blank between two operands is an AND as well
  std::unique_ptr<Node> parseAnd() {
    auto node = parseUnary();
    while (true) {
      if (peek('&') || peek('*')) {
        ++position_;
        node = binary(Node::Kind::andOp, std::move(node), parseUnary());
      } else if (position_ < text_.size() && (peek('!') || peek('(') || startsOperand())) {
        node = binary(Node::Kind::andOp, std::move(node), parseUnary());
      } else {
        return node;
      }
    }
  }

  bool startsOperand() {
    skipBlanks();
    if (position_ >= text_.size())
      return false;
    char c = text_[position_];
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  }

  std::unique_ptr<Node> parseUnary() {
    if (peek('!')) {
      ++position_;
      auto node = std::make_unique<Node>();
      node->kind = Node::Kind::notOp;
      node->left = parseUnary();
      return node;
    }
    auto node = parsePrimary();
    while (peek('\'')) {
      ++position_;
      auto inverted = std::make_unique<Node>();
      inverted->kind = Node::Kind::notOp;
      inverted->left = std::move(node);
      node = std::move(inverted);
    }
    return node;
  }

  std::unique_ptr<Node> parsePrimary() {
    if (peek('(')) {
      ++position_;
      auto node = parseOr();
      if (!peek(')'))
        fail("missing ')'");
      ++position_;
      return node;
    }
    if (!startsOperand())
      fail(position_ < text_.size() ? "unexpected '" + std::string(1, text_[position_]) + "'" : "operand missing at end");
    size_t start = position_;
    while (position_ < text_.size() &&
           (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
      ++position_;
    std::string word = text_.substr(start, position_ - start);
    auto node = std::make_unique<Node>();
    if (word == "0" || word == "1") {
      node->kind = Node::Kind::constant;
      node->constant = word == "1";
    } else {
      node->kind = Node::Kind::variable;
      node->name = word;
      variables_.insert(word);
    }
    return node;
  }

  const std::string& text_;
  std::set<std::string>& variables_;
  size_t position_ = 0;
};

bool evaluateNode(const Node& node, const std::map<std::string, bool>& values) {
  switch (node.kind) {
    case Node::Kind::constant:
      return node.constant;
    case Node::Kind::variable: {
      auto found = values.find(node.name);
      if (found == values.end())
        throw std::runtime_error("no value for " + node.name);
      return found->second;
    }
    case Node::Kind::notOp:
      return !evaluateNode(*node.left, values);
    case Node::Kind::andOp:
      return evaluateNode(*node.left, values) && evaluateNode(*node.right, values);
    case Node::Kind::orOp:
      return evaluateNode(*node.left, values) || evaluateNode(*node.right, values);
    case Node::Kind::xorOp:
      return evaluateNode(*node.left, values) != evaluateNode(*node.right, values);
  }
  return false;
}

}  // namespace

LogicFunction::LogicFunction(const std::string& text) : text_(text) {
  Parser parser(text_, variables_);
  root_ = parser.parse();
}

LogicFunction::~LogicFunction() = default;
LogicFunction::LogicFunction(LogicFunction&&) noexcept = default;
LogicFunction& LogicFunction::operator=(LogicFunction&&) noexcept = default;

bool LogicFunction::evaluate(const std::map<std::string, bool>& values) const {
  return evaluateNode(*root_, values);
}

}  // namespace ubtau::charact
