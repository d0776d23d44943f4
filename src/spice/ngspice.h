// An ngspice session over pipes, and its measurement output
#pragma once

#include <cstdio>
#include <map>
#include <string>
#include <sys/types.h>
#include <vector>

#include "spice/program.h"

namespace ubtau::spice {

// The values of the .meas lines of one run. Every required name must be
// present with a number; a line that ngspice marks as failed, a missing name
// or a run cut short is a SimulationError naming the deck and the point. An
// optional name (a crossing that a pass test expects may not happen) is NaN
// when its measure failed, and still an error when it is absent.
class Measurements {
 public:
  static Measurements parse(const std::string& output, const std::vector<std::string>& required,
                            const std::string& where, const std::vector<std::string>& optional = {});
  static Measurements parseFile(const std::string& path, const std::vector<std::string>& required,
                                const std::string& where, const std::vector<std::string>& optional = {});

  double operator[](const std::string& name) const;
  bool has(const std::string& name) const;
  // Adds the other's values; a name measured twice is an error
  void merge(const Measurements& other);
  const std::map<std::string, double>& values() const { return values_; }

 private:
  std::map<std::string, double> values_;
  std::string where_;
};

// One ngspice process in pipe mode, one thread, in its own run folder. The
// kit's .spiceinit is copied beside the decks and PDK is set to the kit, so
// the osdi models and source path load as the kit intends.
class NgspiceSession {
 public:
  NgspiceSession(const std::string& runFolder, const std::string& spiceInit, const std::string& kitName,
                 const std::string& program = "ngspice");
  ~NgspiceSession();
  NgspiceSession(const NgspiceSession&) = delete;
  NgspiceSession& operator=(const NgspiceSession&) = delete;

  // Sends the commands and returns everything printed until they are done.
  std::string run(const std::vector<std::string>& commands);

  const std::string& runFolder() const { return runFolder_; }
  int transients() const { return transients_; }
  // The child's CPU time so far, user and system, from /proc/PID/stat
  double cpuSeconds() const;

 private:
  std::string runFolder_;
  pid_t child_ = -1;
  FILE* toChild_ = nullptr;
  FILE* fromChild_ = nullptr;
  FILE* log_ = nullptr;
  int marker_ = 0;
  int transients_ = 0;
};

}  // namespace ubtau::spice
