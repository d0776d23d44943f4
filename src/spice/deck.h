// SPICE deck templates
#pragma once

#include <map>
#include <string>
#include <vector>

namespace ubtau::spice {

// A deck template from decks/. A {{key}} is replaced by its value. A line
// holding a repeated key ({{out}}, {{data}}, {{state}}) is written once for
// each of its values, and for every combination when it holds several. A key
// without a value is an error, so no deck leaves the template half filled.
class DeckTemplate {
 public:
  explicit DeckTemplate(const std::string& path);

  using Values = std::map<std::string, std::string>;
  using Repeats = std::map<std::string, std::vector<std::string>>;

  std::string expand(const Values& values, const Repeats& repeats = {}) const;
  void write(const std::string& path, const Values& values, const Repeats& repeats = {}) const;

  const std::string& path() const { return path_; }

 private:
  std::string path_;
  std::vector<std::string> lines_;
};

// Checks what ngspice printed after a source or run. A load error, a
// time step too small or an aborted analysis is a SimulationError; failed
// measures are left to Measurements, which names them.
void checkSimulatorOutput(const std::string& output, const std::string& where);

}  // namespace ubtau::spice
