// Reader of the SPICE subset of the truth decks, flattened into one netlist
#include "sim/deck.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <utility>

namespace ubtau::sim {

DeckError::DeckError(const std::string& file, int line, const std::string& reason)
    : std::runtime_error(file + ":" + std::to_string(line) + ": " + reason), file_(file), line_(line) {}

double Waveform::at(double t) const {
  if (time.empty() || time.size() != value.size())
    throw std::logic_error("waveform with " + std::to_string(time.size()) + " times and " +
                           std::to_string(value.size()) + " values has no value at a time");
  if (t <= time.front())
    return value.front();
  if (t >= time.back())
    return value.back();
  size_t next = std::upper_bound(time.begin(), time.end(), t) - time.begin();  // time[next - 1] <= t < time[next]
  double share = (t - time[next - 1]) / (time[next] - time[next - 1]);
  return value[next - 1] + (value[next] - value[next - 1]) * share;
}

// Numbers

namespace {

bool isDigit(char c) { return std::isdigit(static_cast<unsigned char>(c)) != 0; }
bool isLetter(char c) { return std::isalpha(static_cast<unsigned char>(c)) != 0; }
bool isSpace(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }

std::string lower(std::string text) {
  for (char& c : text)
    c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// A scale suffix at the start of the lower-case letters after a number: a
// power of ten, or the mil, which is not one
struct Scale {
  int exponent = 0;
  double factor = 1;
  size_t length = 0;
};

Scale scaleSuffix(const std::string& letters) {
  if (letters.rfind("meg", 0) == 0)
    return {6, 1, 3};
  if (letters.rfind("mil", 0) == 0)
    return {0, 25.4e-6, 3};
  if (letters.empty())
    return {};
  switch (letters[0]) {
    case 't': return {12, 1, 1};
    case 'g': return {9, 1, 1};
    case 'k': return {3, 1, 1};
    case 'm': return {-3, 1, 1};
    case 'u': return {-6, 1, 1};
    case 'n': return {-9, 1, 1};
    case 'p': return {-12, 1, 1};
    case 'f': return {-15, 1, 1};
    case 'a': return {-18, 1, 1};
    default: return {};
  }
}

}  // namespace

// The suffix's power of ten joins the written exponent before the decimal
// text is converted, so that 10p is the double nearest to 10e-12.
bool spiceNumber(const std::string& text, double& value) {
  size_t i = 0, size = text.size();
  bool negative = false;
  if (i < size && (text[i] == '+' || text[i] == '-'))
    negative = text[i++] == '-';

  size_t mantissaStart = i, digits = 0;
  for (; i < size && isDigit(text[i]); ++i)
    ++digits;
  if (i < size && text[i] == '.')
    for (++i; i < size && isDigit(text[i]); ++i)
      ++digits;
  if (digits == 0)
    return false;
  std::string mantissa = text.substr(mantissaStart, i - mantissaStart);

  long exponent = 0;
  if (i < size && (text[i] == 'e' || text[i] == 'E')) {
    size_t j = i + 1;
    bool negativeExponent = false;
    if (j < size && (text[j] == '+' || text[j] == '-'))
      negativeExponent = text[j++] == '-';
    if (j < size && isDigit(text[j])) {  // else the e is a trailing letter
      for (; j < size && isDigit(text[j]); ++j)
        if (exponent < 100000)
          exponent = exponent * 10 + (text[j] - '0');
      exponent = negativeExponent ? -exponent : exponent;
      i = j;
    }
  }

  Scale scale = scaleSuffix(lower(text.substr(i)));
  for (i += scale.length; i < size; ++i)
    if (!isLetter(text[i]))
      return false;

  std::string decimal = mantissa + "e" + std::to_string(exponent + scale.exponent);
  double magnitude = 0;
  auto [end, error] = std::from_chars(decimal.data(), decimal.data() + decimal.size(), magnitude);
  if (error != std::errc() || end != decimal.data() + decimal.size())
    return false;
  double result = (negative ? -magnitude : magnitude) * scale.factor;
  if (!std::isfinite(result))
    return false;
  value = result;
  return true;
}

namespace {

const std::string subset = "(R, C, V, X, .subckt, .tran, .end)";

std::string show(double value) {
  std::ostringstream out;
  out.precision(12);
  out << value;
  return out.str();
}

// Cards: lines joined with their continuations

// Words are lower case; ( ) = and , are words of their own
struct Card {
  std::vector<std::string> words;
  int line = 0;
};

struct DeckText {
  std::string title;
  std::vector<Card> cards;  // up to .end, which is not among them
  int endLine = 0;          // 0 when there is no .end
  int lastLine = 0;
};

bool isMark(const std::string& word) { return word == "(" || word == ")" || word == "=" || word == ","; }

// An inline comment starts at ';' or at a '$' that begins a word
std::string withoutComment(const std::string& line) {
  size_t end = line.find(';');
  for (size_t i = 0; i < line.size() && i < end; ++i)
    if (line[i] == '$' && (i == 0 || isSpace(line[i - 1])))
      end = i;
  return line.substr(0, end);
}

void splitWords(const std::string& text, std::vector<std::string>& words) {
  std::string word;
  auto close = [&] {
    if (!word.empty())
      words.push_back(lower(word));
    word.clear();
  };
  for (char c : text) {
    if (isSpace(c)) {
      close();
    } else if (c == '(' || c == ')' || c == '=' || c == ',') {
      close();
      words.push_back(std::string(1, c));
    } else {
      word += c;
    }
  }
  close();
}

DeckText splitCards(const std::string& text, const std::string& path) {
  DeckText deck;
  std::istringstream in(text);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r')
      line.pop_back();
    if (number == 1) {
      deck.title = line;
      continue;
    }
    std::string content = withoutComment(line);
    size_t first = 0;
    while (first < content.size() && isSpace(content[first]))
      ++first;
    if (first == content.size() || content[first] == '*')
      continue;
    if (content[first] == '+') {
      if (deck.cards.empty())
        throw DeckError(path, number, "continuation line + with nothing before it");
      splitWords(content.substr(first + 1), deck.cards.back().words);
      continue;
    }
    Card card;
    card.line = number;
    splitWords(content, card.words);
    if (card.words[0] == ".end") {
      deck.endLine = number;
      break;
    }
    deck.cards.push_back(std::move(card));
  }
  deck.lastLine = number;
  return deck;
}

// Cards read, before flattening

enum class Kind { resistor, capacitor, source, instance };

std::string kindName(Kind kind) {
  switch (kind) {
    case Kind::resistor: return "resistor";
    case Kind::capacitor: return "capacitor";
    case Kind::source: return "voltage source";
    case Kind::instance: return "instance";
  }
  return "element";
}

enum class Shape { dc, pwl, pulse };

struct Element {
  Kind kind = Kind::resistor;
  std::string name;
  std::vector<std::string> nodes;  // an instance's nodes, in the order of the subckt's ports
  double value = 0;                // ohms, farads
  Shape shape = Shape::dc;
  std::vector<double> numbers;     // dc: the value; pwl: t1 v1 t2 v2 ...; pulse: v1 v2 td tr tf pw per np as given
  std::string subckt;              // of an instance
  int line = 0;
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Element> body;
  int line = 0;
};

struct Tran {
  double step = 0, stop = 0, max = 0;
  int line = 0;
};

// At most this many periods of a PULSE are expanded
const double maxPulsePeriods = 1e6;

class DeckReader {
 public:
  explicit DeckReader(std::string path) : path_(std::move(path)) {}
  Deck read(const std::string& text);

 private:
  [[noreturn]] void refuse(int line, const std::string& reason) const { throw DeckError(path_, line, reason); }

  void card(const Card& card);
  void dotCard(const Card& card);
  void beginSubckt(const Card& card);
  void endSubckt(const Card& card);
  void tran(const Card& card);
  void add(Element element);

  std::string node(const std::string& word, const std::string& what, int line) const;
  double number(const std::string& word, const std::string& what, int line) const;
  Element twoTerminal(const Card& card, Kind kind) const;
  Element source(const Card& card) const;
  std::vector<double> functionNumbers(const Card& card, size_t& at, const std::string& what) const;
  void checkPwl(const Element& source) const;
  void checkPulse(const Element& source) const;
  Element instance(const Card& card) const;

  void checkInstances(const std::vector<Element>& body) const;
  void checkRecursion() const;
  void visit(const Subckt& subckt, std::vector<std::string>& path, std::set<std::string>& done) const;
  void flatten(const std::vector<Element>& body, const std::string& prefix,
               const std::map<std::string, std::string>& ports, Deck& deck);
  void useNode(const std::string& node, int line, Deck& deck);
  Waveform waveform(const Element& source, const std::string& name) const;
  Waveform pulse(const Element& source, const std::string& name) const;

  std::string path_;
  std::vector<Element> top_;
  std::map<std::string, Subckt> subckts_;
  std::vector<std::string> subcktOrder_;
  Subckt* open_ = nullptr;
  std::map<std::string, int> topNames_;
  std::map<std::string, std::map<std::string, int>> subcktNames_;
  Tran tran_;
  std::set<std::string> flatNames_;
  std::set<std::string> usedNodes_;
};

Deck DeckReader::read(const std::string& text) {
  DeckText cards = splitCards(text, path_);
  if (cards.lastLine == 0)
    refuse(0, "deck is empty");
  for (const Card& each : cards.cards)
    card(each);
  if (cards.endLine == 0)
    refuse(cards.lastLine, "deck ends without .end");
  if (open_)
    refuse(open_->line, "subckt " + open_->name + " has no .ends");
  if (tran_.line == 0)
    refuse(cards.endLine, "deck has no .tran");

  checkInstances(top_);
  for (const std::string& name : subcktOrder_)
    checkInstances(subckts_.at(name).body);
  checkRecursion();

  Deck deck;
  deck.path = path_;
  deck.title = cards.title;
  deck.printStep = tran_.step;
  deck.stopTime = tran_.stop;
  deck.maxStep = tran_.max;
  deck.tranLine = tran_.line;
  deck.endLine = cards.endLine;
  flatten(top_, "", {}, deck);
  return deck;
}

void DeckReader::card(const Card& card) {
  const std::string& word = card.words[0];
  if (word[0] == '.')
    return dotCard(card);
  switch (word[0]) {
    case 'r': return add(twoTerminal(card, Kind::resistor));
    case 'c': return add(twoTerminal(card, Kind::capacitor));
    case 'v': return add(source(card));
    case 'x': return add(instance(card));
    default: refuse(card.line, "element " + word + " is outside the subset " + subset);
  }
}

void DeckReader::dotCard(const Card& card) {
  const std::string& word = card.words[0];
  if (word == ".subckt")
    return beginSubckt(card);
  if (word == ".ends")
    return endSubckt(card);
  if (word == ".tran")
    return tran(card);
  refuse(card.line, "card " + word + " is outside the subset " + subset);
}

// Element names are unique in their subckt or at the top
void DeckReader::add(Element element) {
  auto& names = open_ ? subcktNames_[open_->name] : topNames_;
  auto [first, fresh] = names.emplace(element.name, element.line);
  if (!fresh)
    refuse(element.line, kindName(element.kind) + " " + element.name + " is defined twice (first on line " +
                             std::to_string(first->second) + ")");
  (open_ ? open_->body : top_).push_back(std::move(element));
}

// Subckts

void DeckReader::beginSubckt(const Card& card) {
  const auto& words = card.words;
  if (open_)
    refuse(card.line, ".subckt inside subckt " + open_->name + " is outside the subset");
  if (words.size() < 2 || isMark(words[1]))
    refuse(card.line, ".subckt has no name");
  Subckt subckt;
  subckt.name = words[1];
  subckt.line = card.line;
  auto defined = subckts_.find(subckt.name);
  if (defined != subckts_.end())
    refuse(card.line, "subckt " + subckt.name + " is defined twice (first on line " +
                          std::to_string(defined->second.line) + ")");

  for (size_t i = 2; i < words.size(); ++i) {
    if (words[i] == "params:" || words[i] == "=")
      refuse(card.line, "params: on subckt " + subckt.name + " are outside the subset");
    std::string port = node(words[i], "port of subckt " + subckt.name, card.line);
    if (port == "0")
      refuse(card.line, "port " + words[i] + " of subckt " + subckt.name + " is ground");
    if (std::find(subckt.ports.begin(), subckt.ports.end(), port) != subckt.ports.end())
      refuse(card.line, "port " + port + " of subckt " + subckt.name + " is listed twice");
    subckt.ports.push_back(port);
  }
  subcktOrder_.push_back(subckt.name);
  open_ = &(subckts_[subckt.name] = std::move(subckt));
}

void DeckReader::endSubckt(const Card& card) {
  const auto& words = card.words;
  if (!open_)
    refuse(card.line, ".ends without .subckt");
  if (words.size() > 2)
    refuse(card.line, ".ends has more than a subckt name");
  if (words.size() == 2 && words[1] != open_->name)
    refuse(card.line, ".ends " + words[1] + " does not close subckt " + open_->name);
  open_ = nullptr;
}

// .tran tstep tstop [tstart [tmax]]

void DeckReader::tran(const Card& card) {
  if (open_)
    refuse(open_->line, "subckt " + open_->name + " has no .ends before the .tran on line " +
                            std::to_string(card.line));
  if (tran_.line)
    refuse(card.line, "second .tran (the first is on line " + std::to_string(tran_.line) + ")");
  std::vector<double> numbers;
  for (size_t i = 1; i < card.words.size(); ++i) {
    if (card.words[i] == "uic")
      refuse(card.line, ".tran uic is outside the subset");
    numbers.push_back(number(card.words[i], ".tran field", card.line));
  }
  if (numbers.size() < 2)
    refuse(card.line, ".tran needs tstep and tstop");
  if (numbers.size() > 4)
    refuse(card.line, ".tran has more numbers than tstep tstop tstart tmax");
  if (numbers[0] <= 0)
    refuse(card.line, ".tran tstep " + show(numbers[0]) + " is not positive");
  if (numbers[1] <= 0)
    refuse(card.line, ".tran tstop " + show(numbers[1]) + " is not positive");
  if (numbers.size() > 2 && numbers[2] != 0)
    refuse(card.line, ".tran tstart " + show(numbers[2]) + " is not 0; only runs from 0 are in the subset");
  if (numbers.size() > 3 && numbers[3] < 0)
    refuse(card.line, ".tran tmax " + show(numbers[3]) + " is negative");
  tran_.step = numbers[0];
  tran_.stop = numbers[1];
  tran_.max = numbers.size() > 3 ? numbers[3] : 0;
  tran_.line = card.line;
}

// Elements

std::string DeckReader::node(const std::string& word, const std::string& what, int line) const {
  if (isMark(word))
    refuse(line, what + " '" + word + "' is not a node name");
  return word == "gnd" ? "0" : word;
}

double DeckReader::number(const std::string& word, const std::string& what, int line) const {
  double value = 0;
  if (!spiceNumber(word, value))
    refuse(line, what + " '" + word + "' is not a number");
  return value;
}

Element DeckReader::twoTerminal(const Card& card, Kind kind) const {
  const auto& words = card.words;
  Element element;
  element.kind = kind;
  element.name = words[0];
  element.line = card.line;
  std::string what = kindName(kind) + " " + element.name;
  if (words.size() < 4)
    refuse(card.line, what + " needs two nodes and a value");
  if (words.size() > 4)
    refuse(card.line,
           what + " has the field " + words[4] + " after its value; only name, nodes and value are in the subset");
  element.nodes = {node(words[1], what + " node", card.line), node(words[2], what + " node", card.line)};
  element.value = number(words[3], what + " value", card.line);
  if (kind == Kind::resistor ? element.value <= 0 : element.value < 0)
    refuse(card.line, what + " has value " + show(element.value));
  return element;
}

// Vname p n [[DC] value] [PWL(...) | PULSE(...)]
Element DeckReader::source(const Card& card) const {
  const auto& words = card.words;
  Element source;
  source.kind = Kind::source;
  source.name = words[0];
  source.line = card.line;
  std::string what = "voltage source " + source.name;
  if (words.size() < 3)
    refuse(card.line, what + " needs two nodes");
  source.nodes = {node(words[1], what + " node", card.line), node(words[2], what + " node", card.line)};

  size_t at = 3;
  double ignored = 0;
  bool dc = false;
  if (at < words.size() && words[at] == "dc") {
    if (at + 1 == words.size())
      refuse(card.line, what + " has DC and no value");
    source.numbers = {number(words[at + 1], what + " DC value", card.line)};
    dc = true;
    at += 2;
  } else if (at < words.size() && spiceNumber(words[at], ignored)) {
    source.numbers = {number(words[at], what + " DC value", card.line)};
    dc = true;
    at += 1;
  }

  if (at < words.size()) {
    const std::string& type = words[at];
    if (type != "pwl" && type != "pulse")
      refuse(card.line, what + " type " + type + " is outside the subset (DC, PWL, PULSE)");
    ++at;
    source.shape = type == "pwl" ? Shape::pwl : Shape::pulse;
    source.numbers = functionNumbers(card, at, what + " " + type);
    if (at < words.size()) {
      if (at + 1 < words.size() && words[at + 1] == "=")
        refuse(card.line, what + " " + type + " keyword " + words[at] + "= is outside the subset");
      refuse(card.line, what + " has '" + words[at] + "' after its " + type);
    }
    if (source.shape == Shape::pwl)
      checkPwl(source);
    else
      checkPulse(source);
  } else if (!dc) {
    refuse(card.line, what + " has no value");
  }
  return source;
}

// The numbers of PWL or PULSE, in parentheses or not, separated by spaces or
// commas; AT is left at the first word after them
std::vector<double> DeckReader::functionNumbers(const Card& card, size_t& at, const std::string& what) const {
  const auto& words = card.words;
  bool parenthesised = at < words.size() && words[at] == "(";
  if (parenthesised)
    ++at;
  std::vector<double> numbers;
  double value = 0;
  for (; at < words.size(); ++at) {
    const std::string& word = words[at];
    if (word == ",")
      continue;
    if (word == ")") {
      if (!parenthesised)
        refuse(card.line, what + " has ')' without '('");
      ++at;
      return numbers;
    }
    if (at + 1 < words.size() && words[at + 1] == "=")
      refuse(card.line, what + " keyword " + word + "= is outside the subset");
    if (!spiceNumber(word, value)) {
      if (!parenthesised)
        return numbers;
      refuse(card.line, what + " value '" + word + "' is not a number");
    }
    numbers.push_back(value);
  }
  if (parenthesised)
    refuse(card.line, what + " has '(' without ')'");
  return numbers;
}

void DeckReader::checkPwl(const Element& source) const {
  const auto& numbers = source.numbers;
  std::string what = "voltage source " + source.name + " pwl";
  if (numbers.size() % 2 != 0)
    refuse(source.line, what + " has an odd count of numbers (" + std::to_string(numbers.size()) + ")");
  if (numbers.empty())
    refuse(source.line, what + " has no time and value");
  for (size_t k = 2; k < numbers.size(); k += 2) {
    if (numbers[k] == numbers[k - 2])
      refuse(source.line, "pwl time " + show(numbers[k]) + " repeats");
    if (numbers[k] < numbers[k - 2])
      refuse(source.line, "pwl time " + show(numbers[k]) + " goes backwards after " + show(numbers[k - 2]));
  }
}

// PULSE(v1 v2 [td [tr [tf [pw [per [np]]]]]])
void DeckReader::checkPulse(const Element& source) const {
  static const char* names[] = {"v1", "v2", "td", "tr", "tf", "pw", "per", "np"};
  const auto& numbers = source.numbers;
  std::string what = "voltage source " + source.name + " pulse";
  if (numbers.size() < 2)
    refuse(source.line, what + " needs v1 and v2");
  if (numbers.size() > 8)
    refuse(source.line,
           what + " has " + std::to_string(numbers.size()) + " numbers, more than v1 v2 td tr tf pw per np");
  for (size_t k = 2; k < numbers.size(); ++k)
    if (numbers[k] < 0)
      refuse(source.line, what + " " + names[k] + " " + show(numbers[k]) + " is negative");
  if (numbers.size() == 8 && numbers[7] != std::floor(numbers[7]))
    refuse(source.line, what + " np " + show(numbers[7]) + " is not a whole count of pulses");
}

// Xname node... subckt
Element DeckReader::instance(const Card& card) const {
  const auto& words = card.words;
  Element instance;
  instance.kind = Kind::instance;
  instance.name = words[0];
  instance.line = card.line;
  std::string what = "instance " + instance.name;
  for (const std::string& word : words)
    if (word == "params:" || word == "=")
      refuse(card.line, "params: on " + what + " are outside the subset");
  if (words.size() < 2)
    refuse(card.line, what + " names no subckt");
  for (size_t i = 1; i + 1 < words.size(); ++i)
    instance.nodes.push_back(node(words[i], what + " node", card.line));
  instance.subckt = words.back();
  if (isMark(instance.subckt))
    refuse(card.line, what + " names no subckt");
  return instance;
}

// Instances: every subckt named exists with as many ports as nodes given,
// and none instantiates itself

void DeckReader::checkInstances(const std::vector<Element>& body) const {
  for (const Element& element : body) {
    if (element.kind != Kind::instance)
      continue;
    auto found = subckts_.find(element.subckt);
    if (found == subckts_.end())
      refuse(element.line, "unknown subckt " + element.subckt);
    size_t ports = found->second.ports.size();
    if (element.nodes.size() != ports)
      refuse(element.line, "instance " + element.name + " has " + std::to_string(element.nodes.size()) +
                               " nodes but subckt " + element.subckt + " has " + std::to_string(ports) + " ports");
  }
}

void DeckReader::checkRecursion() const {
  std::set<std::string> done;
  std::vector<std::string> path;
  for (const std::string& name : subcktOrder_)
    if (!done.count(name))
      visit(subckts_.at(name), path, done);
}

void DeckReader::visit(const Subckt& subckt, std::vector<std::string>& path, std::set<std::string>& done) const {
  path.push_back(subckt.name);
  for (const Element& element : subckt.body) {
    if (element.kind != Kind::instance || done.count(element.subckt))
      continue;
    auto open = std::find(path.begin(), path.end(), element.subckt);
    if (open != path.end()) {
      std::string chain;
      for (auto name = open; name != path.end(); ++name)
        chain += *name + " -> ";
      refuse(element.line, "subckt " + element.subckt + " instantiates itself (" + chain + element.subckt + ")");
    }
    visit(subckts_.at(element.subckt), path, done);
  }
  path.pop_back();
  done.insert(subckt.name);
}

// Flattening: a node inside instance x1 is x1.node, ports take the nodes of
// the instance line, ground stays 0

void DeckReader::flatten(const std::vector<Element>& body, const std::string& prefix,
                         const std::map<std::string, std::string>& ports, Deck& deck) {
  auto flatNode = [&](const std::string& node) {
    if (node == "0")
      return node;
    auto port = ports.find(node);
    return port != ports.end() ? port->second : prefix + node;
  };

  for (const Element& element : body) {
    std::string name = prefix + element.name;
    if (element.kind == Kind::instance) {
      const Subckt& subckt = subckts_.at(element.subckt);
      std::map<std::string, std::string> inner;
      for (size_t i = 0; i < subckt.ports.size(); ++i)
        inner[subckt.ports[i]] = flatNode(element.nodes[i]);
      flatten(subckt.body, name + ".", inner, deck);
      continue;
    }

    std::string a = flatNode(element.nodes[0]), b = flatNode(element.nodes[1]);
    std::string what = kindName(element.kind) + " " + name;
    if (a == b)
      refuse(element.line, what + " has both terminals on node " + a);
    if (!flatNames_.insert(name).second)
      refuse(element.line, what + " is defined twice after flattening");
    useNode(a, element.line, deck);
    useNode(b, element.line, deck);
    if (element.kind == Kind::resistor)
      deck.resistors.push_back({name, a, b, element.value, element.line});
    else if (element.kind == Kind::capacitor)
      deck.capacitors.push_back({name, a, b, element.value, element.line});
    else
      deck.sources.push_back({name, a, b, waveform(element, name), element.line});
  }
}

void DeckReader::useNode(const std::string& node, int line, Deck& deck) {
  if (node == "0" || !usedNodes_.insert(node).second)
    return;
  deck.nodes.push_back(node);
  deck.nodeLine.push_back(line);
}

// Waveforms

Waveform DeckReader::waveform(const Element& source, const std::string& name) const {
  const auto& numbers = source.numbers;
  Waveform waveform;
  if (source.shape == Shape::dc) {
    waveform.time = {0.0};
    waveform.value = {numbers[0]};
  } else if (source.shape == Shape::pwl) {
    for (size_t k = 0; k < numbers.size(); k += 2) {
      waveform.time.push_back(numbers[k]);
      waveform.value.push_back(numbers[k + 1]);
    }
  } else {
    waveform = pulse(source, name);
  }
  return waveform;
}

// As ngspice: td is 0 when absent, tr and tf are the .tran tstep and pw and
// per its tstop when absent or 0, np = 0 repeats without end. The corners go
// up to and including the first at or beyond tstop. A period shorter than
// tr + pw + tf cuts the pulse short and jumps back to v1, which the corners
// cannot follow; that is refused when it happens before tstop.
Waveform DeckReader::pulse(const Element& source, const std::string& name) const {
  const auto& p = source.numbers;
  auto given = [&](size_t k) { return k < p.size() && p[k] != 0; };
  double v1 = p[0], v2 = p[1];
  double delay = p.size() > 2 ? p[2] : 0;
  double rise = given(3) ? p[3] : tran_.step;
  double fall = given(4) ? p[4] : tran_.step;
  double width = given(5) ? p[5] : tran_.stop;
  double period = given(6) ? p[6] : tran_.stop;
  double count = p.size() > 7 ? p[7] : 0;

  // one pulse in time from its own start
  Waveform one{{0, rise, rise + width, rise + width + fall}, {v1, v2, v2, v1}};
  double end = one.time.back();
  double tolerance = 1e-9 * end;
  bool cut = period < end - tolerance;
  Waveform local;
  for (size_t k = 0; k < one.time.size(); ++k)
    if (!cut || one.time[k] < period - tolerance) {
      local.time.push_back(one.time[k]);
      local.value.push_back(one.value[k]);
    }
  if (cut) {
    local.time.push_back(period);
    local.value.push_back(one.at(period));
  }
  bool jump = cut && std::abs(local.value.back() - v1) > 1e-9 * std::abs(v2 - v1);

  std::string what = "voltage source " + name + " pulse";
  double periods = std::floor((tran_.stop - delay) / period) + 1;
  if (count > 0)
    periods = std::min(periods, count);
  if (periods > maxPulsePeriods)
    refuse(source.line, what + " repeats " + show(periods) + " times before the stop time; at most " +
                            show(maxPulsePeriods) + " periods are expanded");

  Waveform waveform;
  for (long k = 0; count == 0 || k < count; ++k) {
    double start = delay + k * period;
    for (size_t i = 0; i < local.time.size(); ++i) {
      double t = start + local.time[i];
      if (i == 0 && k > 0 && t <= waveform.time.back() + tolerance)
        continue;  // the previous pulse ended where this one starts
      waveform.time.push_back(t);
      waveform.value.push_back(local.value[i]);
      if (t >= tran_.stop)
        return waveform;
    }
    if (jump)
      refuse(source.line, what + " jumps from " + show(local.value.back()) + " to " + show(v1) + " at " +
                              show(start + period) + ", since per " + show(period) + " is shorter than tr+pw+tf " +
                              show(end));
  }
  return waveform;
}

}  // namespace

Deck parseDeck(const std::string& text, const std::string& path) { return DeckReader(path).read(text); }

Deck readDeck(const std::string& path) {
  std::error_code error;
  if (!std::filesystem::exists(path, error))
    throw DeckError(path, 0, "cannot read the deck: no such file");
  if (!std::filesystem::is_regular_file(path, error))
    throw DeckError(path, 0, "cannot read the deck: not a regular file");
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  if (in)
    text << in.rdbuf();
  if (!in || in.bad())
    throw DeckError(path, 0, "cannot read the deck");
  return parseDeck(text.str(), path);
}

}  // namespace ubtau::sim
