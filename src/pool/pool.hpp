#pragma once

#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/measure.hpp"

namespace sm::pool {

struct JobFailed : std::runtime_error {
  JobFailed(const std::string &deck, const std::string &why);
  std::string deck;
  std::string why;
};

struct Job {
  std::string name;       // deck name, unique within one run: used for its file and in messages
  std::string deck;       // filled deck text
  measure::Expectation expect;
  double cost = 1.0;      // relative run time; jobs start longest first
};

struct Result {
  std::string name;
  std::vector<measure::PointValues> points;
  bool cached = false;
  double ngspice_cpu_seconds = 0.0;  // user+system of the ngspice child, 0 when cached
};

struct Options {
  int jobs = 0;                       // outside make: 0 means the number of cores
  std::string run_root = "build/run"; // workers use run_root/wN
  std::string cache_dir = "build/cache";
  std::string ngspice = "ngspice";
  std::vector<std::string> launcher;  // prefix, for example {"srun", "-n1", "-c1"}
  std::string spiceinit;              // copied into every run folder as .spiceinit; required
  bool use_jobserver = true;          // take slots from MAKEFLAGS when make passes a jobserver
};

// ngspice -v output, whole; throws when no line names ngspice with a version number
std::string ngspice_version(const std::string &ngspice);

// the files ngspice reads before the deck: spinit, and .spiceinit in HOME and in the run folder
std::vector<std::string> init_files(const std::string &ngspice, const std::string &run_folder);

// SHA-256 of the bytes, as 64 lowercase hex digits
std::string sha256_hex(const std::string &bytes);

// a file that a netlist reads through .include or .lib; section is the one .lib selects, lower case
struct IncludedFile {
  std::string path;     // absolute
  std::string section;  // empty for .include
  std::string sha256;   // of the file's bytes
};

// every file that text reads through .include and .lib, recursively, in the order ngspice reads
// them and each file and section once; relative names resolve from folder, or from the including
// file's folder. A missing file throws naming it and the file that includes it, or origin.
std::vector<IncludedFile> included_files(const std::string &text, const std::string &folder,
                                         const std::string &origin = "the text");

// SHA-256 over the deck, every file it reads through .include and .lib (recursively),
// the version text and the init files; throws when an included file is missing.
// Relative includes of the deck itself are resolved from deck_folder, where it runs.
std::string cache_key(const std::string &deck, const std::string &version,
                      const std::vector<std::string> &init_files,
                      const std::string &deck_folder = ".");

class Cache {
 public:
  explicit Cache(std::string folder);
  bool lookup(const std::string &key, std::string &lines) const;
  void store(const std::string &key, const std::string &lines) const;  // write then rename
 private:
  std::string folder_;
};

// runs every job and returns the results in the order given; on the first failure the
// remaining jobs are not started, running ones finish, and JobFailed names the deck.
// A failed job keeps its run folder and writes nothing to the cache. Each job first copies
// options.spiceinit into its run folder, and a job whose folder ends up without it fails.
std::vector<Result> run(const std::vector<Job> &jobs, const Options &options);

}  // namespace sm::pool
