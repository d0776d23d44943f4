// The ngspice sessions of a characterisation and the pool that shares its jobs among them
#pragma once

#include <functional>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "charact/cell_context.h"
#include "spice/deck.h"
#include "spice/ngspice.h"

namespace ubtau::charact {

// One ngspice session of one thread in its own run folder, and the deck it
// holds. Every run sets each parameter its deck varies and resets the
// circuit, so what it measures does not depend on what the session ran
// before, and any worker can take any job.
class Worker {
 public:
  Worker(const CellContext& cell, const std::string& runFolder);

  // Writes the deck from decks/ into the run folder and sources it, unless
  // the session holds that deck with the same text already.
  void load(const std::string& deck, const spice::DeckTemplate::Values& values,
            const spice::DeckTemplate::Repeats& repeats);
  // Leaves the session with no circuit, before the stage characteriser sources its own decks into it
  void unload();
  // The loaded deck's path, which every message names
  const std::string& deckPath() const { return deckPath_; }

  // A follow-up gives commands run on the same transient before it is
  // destroyed, and the measures they must print.
  using FollowUp =
      std::function<std::pair<std::vector<std::string>, std::vector<std::string>>(const spice::Measurements& measured)>;
  spice::Measurements simulate(const std::map<std::string, double>& parameters, const std::vector<std::string>& required,
                               const std::vector<std::string>& optional, const std::string& where,
                               const FollowUp& followUp = nullptr);

  // While set, the named vectors of every run go to raw_waveform.txt
  void dumpVectors(const std::string& vectors) { dump_ = vectors; }

  spice::NgspiceSession& session() { return *session_; }
  const std::string& runFolder() const { return session_->runFolder(); }
  int transients() const { return session_->transients(); }
  double cpuSeconds() const { return session_->cpuSeconds(); }

 private:
  std::string send(const std::vector<std::string>& commands, const std::string& place);

  const CellContext& cell_;
  std::unique_ptr<spice::NgspiceSession> session_;
  std::string deckPath_;
  std::string deckText_;
  std::string dump_;
};

// One piece of a characterisation that any worker can run: a grid point in
// all its side states, one constraint search, one input pin at one slew.
// Its result goes into a slot of its own, so the library is built in the
// same order whatever finishes first.
struct Job {
  std::string kind;  // the check kind whose cost it adds to
  std::function<void(Worker&)> run;
  // Called in job order, once this job and every one before it have run
  std::function<void()> done;
  // Earlier jobs whose results this one reads, so must have finished before it starts
  std::vector<size_t> after = {};
};

// Transients and ngspice CPU time of one check kind over every worker
struct CheckCost {
  std::string kind;
  int transients = 0;
  double cpuSeconds = 0;
};

// Workers in run folders w0, w1, ... below the cell's run folder, each with
// a thread of its own while jobs run. A free worker takes the first job in
// list order whose `after` jobs have all finished, and waits while none has.
// After a failure no further job starts, and once every thread has stopped
// the failure of the first job (by index) is thrown.
class WorkerPool {
 public:
  WorkerPool(const CellContext& cell, int workers);

  void run(const std::vector<Job>& jobs);

  size_t size() const { return workers_.size(); }
  Worker& worker(size_t k) { return *workers_.at(k); }
  int transients() const;
  // Every session's CPU time so far, its start included
  double cpuSeconds() const;
  // By kind, in the order the kinds first came in a job list
  const std::vector<CheckCost>& costs() const { return costs_; }

 private:
  std::vector<std::unique_ptr<Worker>> workers_;
  std::vector<CheckCost> costs_;
};

}  // namespace ubtau::charact
