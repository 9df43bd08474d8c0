#include "sim/cache.h"

#include "sim/text.h"

#include <fmt/format.h>
#include <nlohmann/json.hpp>
#include <openssl/evp.h>

#include <fcntl.h>
#include <sys/stat.h>
#include <unistd.h>

#include <cctype>
#include <cerrno>
#include <cstdlib>
#include <ctime>
#include <set>
#include <sstream>
#include <stdexcept>
#include <thread>
#include <unordered_map>
#include <vector>

namespace idle_nadir {

namespace fs = std::filesystem;

namespace {

// Bump when the key's layout changes, so that old entries are never read
constexpr const char* key_layout = "idle-nadir result cache 1";

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool blank(char c) { return c == ' ' || c == '\t' || c == '\r'; }

// One word from position on, quoted or bare; empty when the line ends first
std::string next_word(const std::string& line, std::size_t& position) {
    while (position < line.size() && blank(line[position])) ++position;
    if (position >= line.size()) return {};
    char quote = line[position];
    if (quote == '"' || quote == '\'') {
        auto close = line.find(quote, position + 1);
        if (close == std::string::npos) close = line.size();
        auto word = line.substr(position + 1, close - position - 1);
        position = std::min(close + 1, line.size());
        return word;
    }
    auto start = position;
    while (position < line.size() && !blank(line[position])) ++position;
    return line.substr(start, position - start);
}

// Files named by `.include FILE`, `.inc FILE` and `.lib FILE SECTION`, as written.
// A `.lib` with one word opens a section of a library and names no file.
std::vector<std::string> named_files(const std::string& text) {
    std::vector<std::string> names;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        std::size_t position = 0;
        auto keyword = lower(next_word(line, position));
        bool include = keyword == ".include" || keyword == ".inc";
        if (!include && keyword != ".lib") continue;
        auto name = next_word(line, position);
        if (name.empty()) continue;
        if (!include && next_word(line, position).empty()) continue;
        names.push_back(name);
    }
    return names;
}

// $NAME and ${NAME} from the environment; an unset variable is an error
std::string expand_environment(const std::string& name, const std::string& named_in) {
    std::string result;
    std::size_t i = 0;
    while (i < name.size()) {
        if (name[i] != '$') {
            result += name[i++];
            continue;
        }
        std::string variable;
        if (i + 1 < name.size() && name[i + 1] == '{') {
            auto close = name.find('}', i + 2);
            if (close == std::string::npos)
                throw std::runtime_error(fmt::format("{} names {}, which has an unclosed ${{", named_in, name));
            variable = name.substr(i + 2, close - i - 2);
            i = close + 1;
        } else {
            auto end = i + 1;
            while (end < name.size() && (std::isalnum(static_cast<unsigned char>(name[end])) || name[end] == '_')) ++end;
            variable = name.substr(i + 1, end - i - 1);
            i = end;
        }
        const char* value = variable.empty() ? nullptr : std::getenv(variable.c_str());
        if (value == nullptr)
            throw std::runtime_error(fmt::format("{} names {}, but ${} is not set", named_in, name, variable));
        result += value;
    }
    return result;
}

struct FileFacts {
    std::string hash;
    std::vector<std::string> names;
};

struct Stamp {
    dev_t device = 0;
    ino_t inode = 0;
    off_t size = 0;
    timespec modified{};
    timespec changed{};
};

bool same_time(const timespec& a, const timespec& b) { return a.tv_sec == b.tv_sec && a.tv_nsec == b.tv_nsec; }

bool same_stamp(const Stamp& a, const Stamp& b) {
    return a.device == b.device && a.inode == b.inode && a.size == b.size && same_time(a.modified, b.modified) &&
           same_time(a.changed, b.changed);
}

Stamp stamp_of(const struct stat& status) {
    return {status.st_dev, status.st_ino, status.st_size, status.st_mtim, status.st_ctim};
}

// Memoise only files untouched for two seconds. An edit within the same tick of the file system's
// clock keeps the time stamp, and one of the same size would then go unseen.
bool settled(const Stamp& stamp) {
    timespec now{};
    clock_gettime(CLOCK_REALTIME, &now);
    return stamp.modified.tv_sec + 2 < now.tv_sec;
}

struct Memo {
    std::mutex lock;
    std::unordered_map<std::string, std::pair<Stamp, FileFacts>> files;
};

Memo& memo() {
    static Memo shared;
    return shared;
}

FileFacts file_facts(const fs::path& file) {
    struct stat status {};
    if (::stat(file.c_str(), &status) != 0) throw std::runtime_error(fmt::format("{}: cannot read", file.string()));
    auto stamp = stamp_of(status);
    auto& shared = memo();
    {
        std::lock_guard<std::mutex> guard(shared.lock);
        auto found = shared.files.find(file.string());
        if (found != shared.files.end() && same_stamp(found->second.first, stamp)) return found->second.second;
    }

    auto text = read_text(file);
    FileFacts facts{sha256_hex(text), named_files(text)};
    if (settled(stamp)) {
        std::lock_guard<std::mutex> guard(shared.lock);
        shared.files[file.string()] = {stamp, facts};
    }
    return facts;
}

// Each file's hash in the order found, and each file's own names once, depth first
void add_named_files(const std::vector<std::string>& names, const fs::path& folder, const std::string& named_in,
                     std::string& key_text, std::set<std::string>& expanded) {
    for (const auto& name : names) {
        fs::path file = expand_environment(name, named_in);
        if (file.is_relative()) file = folder / file;
        file = file.lexically_normal();
        if (!fs::is_regular_file(file))
            throw std::runtime_error(fmt::format("{} names {}, which does not exist ({})", named_in, name, file.string()));

        auto facts = file_facts(file);
        key_text += "file " + facts.hash + "\n";
        if (expanded.insert(file.string()).second)
            add_named_files(facts.names, file.parent_path(), file.string(), key_text, expanded);
    }
}

bool valid_key(const std::string& key) {
    if (key.size() != 64) return false;
    for (char c : key)
        if (!std::isxdigit(static_cast<unsigned char>(c)) || std::isupper(static_cast<unsigned char>(c))) return false;
    return true;
}

// The whole file and the identity of what was read, or nothing when it cannot be opened
std::optional<std::pair<std::string, Stamp>> read_entry(const fs::path& file) {
    int descriptor = ::open(file.c_str(), O_RDONLY | O_CLOEXEC);
    if (descriptor < 0) return std::nullopt;
    struct stat status {};
    std::string text;
    bool read_whole = ::fstat(descriptor, &status) == 0;
    char buffer[1 << 16];
    while (read_whole) {
        auto count = ::read(descriptor, buffer, sizeof buffer);
        if (count < 0 && errno == EINTR) continue;
        if (count < 0) read_whole = false;
        if (count <= 0) break;
        text.append(buffer, static_cast<std::size_t>(count));
    }
    ::close(descriptor);
    if (!read_whole) return std::nullopt;
    return std::make_pair(std::move(text), stamp_of(status));
}

const std::string* string_field(const nlohmann::json& entry, const char* name) {
    auto found = entry.find(name);
    if (found == entry.end() || !found->is_string()) return nullptr;
    return found->get_ptr<const std::string*>();
}

}  // namespace

std::string sha256_hex(const std::string& text) {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    if (EVP_Digest(text.data(), text.size(), digest, &length, EVP_sha256(), nullptr) != 1)
        throw std::runtime_error("SHA-256 failed in OpenSSL");
    static const char digits[] = "0123456789abcdef";
    std::string hex;
    hex.reserve(2 * length);
    for (unsigned int i = 0; i < length; ++i) {
        hex += digits[digest[i] >> 4];
        hex += digits[digest[i] & 15];
    }
    return hex;
}

ResultCache::ResultCache(fs::path root, std::string simulator) : root_(std::move(root)), simulator_(std::move(simulator)) {}

std::string ResultCache::key(const std::string& deck_text, const fs::path& run_folder, const fs::path& spinit) const {
    if (!fs::is_regular_file(spinit)) throw std::runtime_error(fmt::format("spinit {} does not exist", spinit.string()));

    std::string key_text = std::string(key_layout) + "\n";
    key_text += "simulator " + sha256_hex(simulator_) + "\n";
    key_text += "spinit " + file_facts(spinit).hash + "\n";
    key_text += "deck " + sha256_hex(deck_text) + "\n";
    std::set<std::string> expanded;
    add_named_files(named_files(deck_text), fs::absolute(run_folder), "the deck", key_text, expanded);
    return sha256_hex(key_text);
}

fs::path ResultCache::entry(const std::string& key) const {
    if (!valid_key(key)) throw std::invalid_argument(fmt::format("'{}' is not a cache key", key));
    return root_ / key.substr(0, 2) / (key + ".json");
}

std::optional<std::string> ResultCache::load(const std::string& key) {
    auto file = entry(key);
    auto read = read_entry(file);
    if (!read) {
        ++misses_;
        return std::nullopt;
    }

    auto parsed = nlohmann::json::parse(read->first, nullptr, false);
    if (parsed.is_object()) {
        const auto* stored_key = string_field(parsed, "key");
        const auto* simulator = string_field(parsed, "simulator");
        const auto* output = string_field(parsed, "output");
        const auto* output_hash = string_field(parsed, "output_sha256");
        if (stored_key && *stored_key == key && simulator && *simulator == simulator_ && output && output_hash &&
            sha256_hex(*output) == *output_hash) {
            ++hits_;
            return *output;
        }
    }

    // Remove only the file that was read: another thread may have renamed a whole entry into its place since.
    {
        std::lock_guard<std::mutex> guard(replace_lock_);
        struct stat status {};
        if (::stat(file.c_str(), &status) == 0 && same_stamp(stamp_of(status), read->second)) {
            std::error_code ignored;
            if (fs::remove(file, ignored)) ++removed_;
        }
    }
    ++misses_;
    return std::nullopt;
}

void ResultCache::store(const std::string& key, const std::string& output) {
    auto file = entry(key);
    nlohmann::json stored{{"key", key}, {"simulator", simulator_}, {"output", output}, {"output_sha256", sha256_hex(output)}};

    // Store nothing for output that is not UTF-8, which JSON cannot hold as a string
    std::string text;
    try {
        text = stored.dump(1);
    } catch (const nlohmann::json::type_error&) {
        return;
    }

    static std::atomic<unsigned long> counter{0};
    auto temporary = file.parent_path() / fmt::format(".{}.{}.{}.{}.tmp", key, ::getpid(),
                                                      std::hash<std::thread::id>{}(std::this_thread::get_id()), counter++);
    try {
        write_text(temporary, text);
        std::lock_guard<std::mutex> guard(replace_lock_);
        fs::rename(temporary, file);
    } catch (...) {
        std::error_code ignored;
        fs::remove(temporary, ignored);
        throw;
    }
}

CacheCounts ResultCache::counts() const { return {hits_.load(), misses_.load(), removed_.load()}; }

std::string cached_run(ResultCache& cache, const std::string& key, const std::function<std::string()>& run) {
    if (auto output = cache.load(key)) return *output;
    auto output = run();
    cache.store(key, output);
    return output;
}

std::string pool_summary(std::size_t jobs, const CacheCounts& counts, double seconds) {
    // every run that misses starts ngspice, which loads the model library once
    return fmt::format("pool: {} jobs, {} runs, {} hits, {} misses, {} removed, {} model loads, {:.2f} s", jobs,
                       counts.runs(), counts.hits, counts.misses, counts.removed, counts.misses, seconds);
}

}  // namespace idle_nadir
