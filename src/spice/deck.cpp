#include "spice/deck.h"

#include <fstream>
#include <sstream>
#include <stdexcept>

#include "spice/ngspice.h"

namespace ubtau::spice {

namespace {

std::string replaceAll(std::string text, const std::string& from, const std::string& to) {
  for (size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
    text.replace(at, from.size(), to);
  return text;
}

}  // namespace

DeckTemplate::DeckTemplate(const std::string& path) : path_(path) {
  std::ifstream in(path);
  if (!in)
    throw std::runtime_error(path + ": cannot open deck template");
  std::string line;
  while (std::getline(in, line))
    lines_.push_back(line);
  if (lines_.empty() || lines_.front().empty() || lines_.front()[0] != '*')
    throw std::runtime_error(path + ":1: a deck begins with its title line");
}

std::string DeckTemplate::expand(const Values& values, const Repeats& repeats) const {
  std::ostringstream deck;
  int number = 0;
  for (const auto& line : lines_) {
    ++number;
    std::vector<std::string> copies{line};
    for (const auto& [key, names] : repeats) {
      std::string marker = "{{" + key + "}}";
      if (line.find(marker) == std::string::npos)
        continue;
      std::vector<std::string> expanded;
      for (const auto& copy : copies)
        for (const auto& name : names)
          expanded.push_back(replaceAll(copy, marker, name));
      copies = expanded;
    }
    for (auto copy : copies) {
      for (const auto& [key, value] : values)
        copy = replaceAll(copy, "{{" + key + "}}", value);
      auto open = copy.find("{{");
      if (open != std::string::npos) {
        auto close = copy.find("}}", open);
        throw std::runtime_error(path_ + ":" + std::to_string(number) + ": no value for " +
                                 copy.substr(open, close == std::string::npos ? std::string::npos : close + 2 - open));
      }
      deck << copy << '\n';
    }
  }
  return deck.str();
}

void DeckTemplate::write(const std::string& path, const Values& values, const Repeats& repeats) const {
  auto text = expand(values, repeats);
  std::ofstream out(path);
  out << text;
  if (!out)
    throw std::runtime_error(path + ": cannot write deck");
}

void checkSimulatorOutput(const std::string& output, const std::string& where) {
  std::istringstream lines(output);
  std::string line;
  while (std::getline(lines, line)) {
    bool measure = line.find("measure") != std::string::npos || line.find(".meas") != std::string::npos;
    bool bad = line.find("Timestep too small") != std::string::npos ||
               line.find("aborted") != std::string::npos ||
               line.find("singular matrix") != std::string::npos ||
               line.find("Could not find") != std::string::npos ||
               line.find("unknown subckt") != std::string::npos ||
               line.find("Unknown") != std::string::npos ||
               ((line.find("Error") != std::string::npos || line.find("error") != std::string::npos) && !measure);
    if (bad)
      throw SimulationError(where + ": ngspice: " + line);
  }
}

}  // namespace ubtau::spice
