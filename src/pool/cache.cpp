#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <map>
#include <mutex>
#include <optional>
#include <regex>
#include <set>
#include <sstream>
#include <thread>

#include <openssl/evp.h>
#include <unistd.h>

#include "pool/pool.hpp"
#include "pool/process.hpp"

namespace sm::pool {

namespace fs = std::filesystem;

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

class Sha256 {
 public:
  Sha256() : context_(EVP_MD_CTX_new()) {
    if (!context_ || EVP_DigestInit_ex(context_, EVP_sha256(), nullptr) != 1)
      throw std::runtime_error("SHA-256 is not available from OpenSSL");
  }
  ~Sha256() { EVP_MD_CTX_free(context_); }
  Sha256(const Sha256 &) = delete;
  Sha256 &operator=(const Sha256 &) = delete;

  // each field carries its tag and length, so that no two inputs hash alike
  void field(const std::string &tag, const std::string &text) {
    auto head = tag + " " + std::to_string(text.size()) + "\n";
    update(head);
    update(text);
  }

  void update(const std::string &text) {
    if (EVP_DigestUpdate(context_, text.data(), text.size()) != 1)
      throw std::runtime_error("SHA-256 failed");
  }

  std::string hex() {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int size = 0;
    if (EVP_DigestFinal_ex(context_, digest, &size) != 1)
      throw std::runtime_error("SHA-256 failed");
    static const char digits[] = "0123456789abcdef";
    std::string text;
    for (unsigned int i = 0; i < size; ++i) {
      text += digits[digest[i] >> 4];
      text += digits[digest[i] & 15];
    }
    return text;
  }

 private:
  EVP_MD_CTX *context_;
};

// directive and arguments of a netlist line; a quoted argument may hold spaces
std::vector<std::string> netlist_words(const std::string &line) {
  std::vector<std::string> words;
  size_t i = 0;
  while (i < line.size()) {
    while (i < line.size() && std::isspace(static_cast<unsigned char>(line[i]))) ++i;
    if (i >= line.size()) break;
    if (line[i] == '"' || line[i] == '\'') {
      char quote = line[i++];
      auto close = line.find(quote, i);
      if (close == std::string::npos) close = line.size();
      words.push_back(line.substr(i, close - i));
      i = close + 1;
    } else {
      auto start = i;
      while (i < line.size() && !std::isspace(static_cast<unsigned char>(line[i]))) ++i;
      words.push_back(line.substr(start, i - start));
    }
  }
  return words;
}

using Include = std::pair<fs::path, std::optional<std::string>>;

// a file's digests and the files it includes, in order; digest carries the field tag of the cache
// key, and sha256 is of the bytes alone
struct FileSummary {
  std::string digest;
  std::string sha256;
  std::vector<Include> includes;
};

fs::path resolve(const std::string &name, const fs::path &folder) {
  fs::path path = name;
  const char *home = std::getenv("HOME");
  if (name.rfind("~/", 0) == 0 && home) path = fs::path(home) / name.substr(2);
  if (path.is_relative()) path = folder / path;
  return fs::absolute(path).lexically_normal();
}

// a section name selects the lines between .lib NAME and .endl, as ngspice does
std::vector<Include> includes_of(const std::string &text, const fs::path &folder, const std::string &origin,
                                 const std::optional<std::string> &section) {
  std::vector<Include> out;
  bool in_block = false;
  std::string block;
  bool found = false;

  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line)) {
    auto words = netlist_words(line);
    if (words.empty()) continue;
    auto directive = lower(words.front());

    // section bounds
    if (directive == ".lib" && words.size() == 2) {
      in_block = true;
      block = lower(words[1]);
      if (section && block == *section) found = true;
      continue;
    }
    if (directive == ".endl") {
      in_block = false;
      continue;
    }
    bool active = section ? in_block && block == *section : !in_block;
    if (!active) continue;

    // included files
    if (directive.rfind(".inc", 0) == 0 && words.size() >= 2)
      out.emplace_back(resolve(words[1], folder), std::nullopt);
    else if (directive == ".lib" && words.size() >= 3)
      out.emplace_back(resolve(words[1], folder), lower(words[2]));
  }

  if (section && !found) throw std::runtime_error("library section " + *section + " not found in " + origin);
  return out;
}

// model files are read by every deck, so each is read and parsed once while its size and time hold
FileSummary summarise(const fs::path &path, const std::optional<std::string> &section) {
  static std::mutex lock;
  static std::map<std::string, FileSummary> known;

  auto stamp = fs::last_write_time(path).time_since_epoch().count();
  auto key = path.string() + "\n" + section.value_or("") + "\n" + std::to_string(fs::file_size(path)) + "\n" +
             std::to_string(stamp);
  {
    std::lock_guard<std::mutex> guard(lock);
    auto found = known.find(key);
    if (found != known.end()) return found->second;
  }

  auto contents = read_text(path.string());
  Sha256 digest;
  digest.field("contents", contents);
  FileSummary summary{digest.hex(), sha256_hex(contents),
                      includes_of(contents, path.parent_path(), path.string(), section)};

  std::lock_guard<std::mutex> guard(lock);
  known[key] = summary;
  return summary;
}

struct Visit {
  fs::path path;
  std::optional<std::string> section;
  FileSummary summary;
};

// depth first, in the order ngspice reads them; a file and section met again is passed over
class IncludeWalker {
 public:
  std::vector<Visit> walk(const std::string &text, const fs::path &folder, const std::string &origin,
                          const std::optional<std::string> &section) {
    for (const auto &include : includes_of(text, folder, origin, section)) follow(include, origin);
    return std::move(visits_);
  }

 private:
  void follow(const Include &include, const std::string &origin) {
    const auto &[path, section] = include;
    std::error_code error;
    if (!fs::is_regular_file(path, error))
      throw std::runtime_error("included file missing: " + path.string() + " (from " + origin + ")");

    auto visit = path.string() + "\n" + section.value_or("");
    if (!visited_.insert(visit).second) return;

    auto summary = summarise(path, section);
    visits_.push_back({path, section, summary});
    for (const auto &child : summary.includes) follow(child, path.string());
  }

  std::set<std::string> visited_;
  std::vector<Visit> visits_;
};

}  // namespace

std::string sha256_hex(const std::string &bytes) {
  Sha256 hash;
  hash.update(bytes);
  return hash.hex();
}

std::vector<IncludedFile> included_files(const std::string &text, const std::string &folder,
                                         const std::string &origin) {
  std::vector<IncludedFile> files;
  for (const auto &visit : IncludeWalker().walk(text, fs::absolute(folder).lexically_normal(), origin, std::nullopt))
    files.push_back({visit.path.string(), visit.section.value_or(""), visit.summary.sha256});
  return files;
}

std::string ngspice_version(const std::string &ngspice) {
  auto program = find_program(ngspice);
  int status = 0;
  auto output = run_captured({program, "-v"}, status);
  if (status != 0)
    throw std::runtime_error(program + " -v " + describe_status(status) + ": " + output);

  static const std::regex version_line(R"(ngspice[-_ ]*(version[ ]*)?[0-9]+)", std::regex::icase);
  if (!std::regex_search(output, version_line))
    throw std::runtime_error(program + " -v prints no ngspice version line: " + output);
  return output;
}

std::vector<std::string> init_files(const std::string &ngspice, const std::string &run_folder) {
  std::vector<fs::path> candidates;

  // spinit
  const char *scripts = std::getenv("SPICE_SCRIPTS");
  if (scripts && *scripts) {
    candidates.push_back(fs::path(scripts) / "spinit");
  } else {
    auto binary = fs::path(find_program(ngspice));
    auto prefix = binary.parent_path().parent_path();
    candidates.push_back(prefix / "share" / "ngspice" / "scripts" / "spinit");
  }

  // user and run folder
  const char *home = std::getenv("HOME");
  if (home && *home) candidates.push_back(fs::path(home) / ".spiceinit");
  candidates.push_back(fs::path(run_folder) / ".spiceinit");

  std::vector<std::string> files;
  for (const auto &candidate : candidates) {
    std::error_code error;
    if (!fs::is_regular_file(candidate, error)) continue;
    auto path = fs::absolute(candidate).lexically_normal().string();
    bool repeated = false;
    for (const auto &file : files) repeated = repeated || fs::equivalent(file, path, error);
    if (!repeated) files.push_back(path);
  }
  return files;
}

std::string cache_key(const std::string &deck, const std::string &version,
                      const std::vector<std::string> &init_files, const std::string &deck_folder) {
  Sha256 hash;
  hash.field("deck", deck);

  auto visits = IncludeWalker().walk(deck, fs::absolute(deck_folder).lexically_normal(), "the deck", std::nullopt);
  for (const auto &visit : visits) {
    hash.field("file", visit.path.string());
    hash.field("section", visit.section.value_or(""));
    hash.field("contents", visit.summary.digest);
  }

  hash.field("version", version);

  // the run folder's own .spiceinit differs by path between workers, so contents alone count
  for (const auto &file : init_files) {
    std::error_code error;
    if (!fs::is_regular_file(file, error))
      throw std::runtime_error("init file missing: " + file);
    hash.field("init", read_text(file));
  }
  return hash.hex();
}

Cache::Cache(std::string folder) : folder_(std::move(folder)) {}

bool Cache::lookup(const std::string &key, std::string &lines) const {
  auto path = fs::path(folder_) / key;
  std::error_code error;
  if (!fs::exists(path, error)) return false;
  lines = read_text(path.string());
  return true;
}

void Cache::store(const std::string &key, const std::string &lines) const {
  fs::create_directories(folder_);
  auto path = fs::path(folder_) / key;

  // a reader sees either no entry or a whole one
  std::ostringstream suffix;
  suffix << ".tmp." << getpid() << "." << std::hash<std::thread::id>()(std::this_thread::get_id());
  auto temporary = fs::path(folder_) / ("." + key + suffix.str());
  write_text(temporary.string(), lines);
  std::error_code error;
  fs::rename(temporary, path, error);
  if (error) {
    fs::remove(temporary, error);
    throw std::runtime_error("cannot store cache entry " + path.string());
  }
}

}  // namespace sm::pool
