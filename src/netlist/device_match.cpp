#include "netlist/device_match.h"

#include <fmt/format.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>

namespace idle_nadir {

namespace {

const std::string model_prefix = "sky130_fd_pr__";
constexpr double steps_per_micron = 1e6;
// Steps after which a pathological search stops and reports the best mapping found so far
constexpr long search_budget = 2000000;
constexpr int unset = -2;
constexpr int no_net = -1;

enum Terminal { drain = 0, gate = 1, source = 2, bulk = 3 };

struct Transistor {
    std::string name;
    std::string flavour;
    long long width = 0;  // steps of 1e-6 um
    long long length = 0;
    std::array<int, 4> nets{};
};

struct Side {
    std::vector<std::string> net_names;
    std::vector<bool> fixed;  // a port of both subcircuits
    std::map<std::string, int> index;
    std::vector<Transistor> devices;
    std::vector<std::vector<int>> devices_of_net;  // each device once, in file order
};

Side read_side(const Subckt& subckt, const std::set<std::string>& common_ports) {
    Side side;
    auto net = [&](const std::string& name) {
        auto [entry, added] = side.index.emplace(name, static_cast<int>(side.net_names.size()));
        if (added) {
            side.net_names.push_back(name);
            side.fixed.push_back(common_ports.count(name) > 0);
            side.devices_of_net.emplace_back();
        }
        return entry->second;
    };
    for (const auto& port : subckt.ports) net(port);

    for (const auto& device : subckt.devices) {
        if (device.nodes.size() != 4)
            throw std::runtime_error(fmt::format("{}: device {} has {} terminals, and the extraction check knows "
                                                 "four-terminal transistors only", subckt.name, device.name,
                                                 device.nodes.size()));
        Transistor transistor;
        transistor.name = device.name;
        transistor.flavour = device.model.rfind(model_prefix, 0) == 0 ? device.model.substr(model_prefix.size()) : device.model;
        transistor.width = std::llround(device.width_um * steps_per_micron);
        transistor.length = std::llround(device.length_um * steps_per_micron);
        for (std::size_t k = 0; k < 4; ++k) transistor.nets[k] = net(device.nodes[k]);

        int number = static_cast<int>(side.devices.size());
        std::set<int> touched(transistor.nets.begin(), transistor.nets.end());
        for (int n : touched) side.devices_of_net[static_cast<std::size_t>(n)].push_back(number);
        side.devices.push_back(transistor);
    }
    return side;
}

// A transistor as the multiset sees it, its nets named on the plain side
struct Key {
    std::string flavour;
    long long width, length;
    int gate, bulk, low, high;

    bool operator<(const Key& other) const {
        return std::tie(flavour, width, length, gate, bulk, low, high) <
               std::tie(other.flavour, other.width, other.length, other.gate, other.bulk, other.low, other.high);
    }
};

Key key_of(const Transistor& transistor, const std::vector<int>& plain_net) {
    auto at = [&](Terminal terminal) { return plain_net[static_cast<std::size_t>(transistor.nets[terminal])]; };
    return {transistor.flavour, transistor.width, transistor.length, at(gate), at(bulk),
            std::min(at(drain), at(source)), std::max(at(drain), at(source))};
}

std::vector<int> identity(std::size_t size) {
    std::vector<int> map(size);
    for (std::size_t i = 0; i < size; ++i) map[i] = static_cast<int>(i);
    return map;
}

// Colour refinement on both sides at once, so that equal colours mean the same thing on each
struct Colours {
    std::array<std::vector<int>, 2> nets;
    std::array<std::vector<int>, 2> devices;
};

template <typename Signature>
int colour_of(std::map<Signature, int>& table, const Signature& signature) {
    return table.emplace(signature, static_cast<int>(table.size())).first->second;
}

Colours refine(const Side& extracted, const Side& plain) {
    const std::array<const Side*, 2> sides{&extracted, &plain};
    Colours colours;

    // ports by name, internal nets alike, devices by flavour and size
    std::map<std::string, int> net_start;
    std::map<std::tuple<std::string, long long, long long>, int> device_start;
    for (std::size_t s = 0; s < 2; ++s) {
        const auto& side = *sides[s];
        for (std::size_t n = 0; n < side.net_names.size(); ++n)
            colours.nets[s].push_back(colour_of(net_start, side.fixed[n] ? "port " + side.net_names[n] : std::string()));
        for (const auto& device : side.devices)
            colours.devices[s].push_back(colour_of(device_start, std::make_tuple(device.flavour, device.width, device.length)));
    }
    std::size_t classes = net_start.size() + device_start.size();

    while (true) {
        std::map<std::vector<long long>, int> device_table, net_table;
        Colours next;
        for (std::size_t s = 0; s < 2; ++s) {
            const auto& side = *sides[s];
            for (std::size_t d = 0; d < side.devices.size(); ++d) {
                auto colour = [&](Terminal terminal) {
                    return static_cast<long long>(colours.nets[s][static_cast<std::size_t>(side.devices[d].nets[terminal])]);
                };
                std::vector<long long> signature{colours.devices[s][d], colour(gate), colour(bulk),
                                                 std::min(colour(drain), colour(source)),
                                                 std::max(colour(drain), colour(source))};
                next.devices[s].push_back(colour_of(device_table, signature));
            }
        }
        for (std::size_t s = 0; s < 2; ++s) {
            const auto& side = *sides[s];
            for (std::size_t n = 0; n < side.net_names.size(); ++n) {
                std::vector<long long> touches;
                for (int d : side.devices_of_net[n]) {
                    const auto& device = side.devices[static_cast<std::size_t>(d)];
                    for (int k = 0; k < 4; ++k) {
                        if (device.nets[static_cast<std::size_t>(k)] != static_cast<int>(n)) continue;
                        long long role = k == gate ? 0 : k == bulk ? 1 : 2;
                        touches.push_back(role * (1LL << 32) + next.devices[s][static_cast<std::size_t>(d)]);
                    }
                }
                std::sort(touches.begin(), touches.end());
                touches.insert(touches.begin(), colours.nets[s][n]);
                next.nets[s].push_back(colour_of(net_table, touches));
            }
        }
        colours = next;
        // each new colour holds the old one, so an unchanged count is a stable partition
        std::size_t now = net_table.size() + device_table.size();
        if (now == classes) return colours;
        classes = now;
    }
}

bool balanced(const Colours& colours) {
    auto histogram = [](const std::vector<int>& values) {
        std::map<int, int> counts;
        for (int value : values) ++counts[value];
        return counts;
    };
    return histogram(colours.nets[0]) == histogram(colours.nets[1]) &&
           histogram(colours.devices[0]) == histogram(colours.devices[1]);
}

// Backtracking over the internal nets. Devices count as a multiset under the mapping, so identical
// parallel fingers are never permuted. A device whose nets are all mapped is decided at once, which
// bounds the matches that a branch can still reach.
class NetSearch {
public:
    NetSearch(const Side& extracted, const Side& plain, const Colours& colours, bool complete_only)
        : extracted_(extracted), plain_(plain), colours_(colours), complete_only_(complete_only) {}

    void run() {
        map_.assign(extracted_.net_names.size(), unset);
        used_.assign(plain_.net_names.size(), false);
        best_map_.assign(map_.size(), no_net);
        for (std::size_t n = 0; n < map_.size(); ++n) {
            if (extracted_.fixed[n]) {
                map_[n] = best_map_[n] = plain_.index.at(extracted_.net_names[n]);
                used_[static_cast<std::size_t>(map_[n])] = true;
            } else {
                ++unset_left_;
            }
        }

        auto plain_map = identity(plain_.net_names.size());
        for (const auto& device : plain_.devices) ++remaining_[key_of(device, plain_map)];

        pending_.assign(extracted_.devices.size(), 0);
        matched_now_.assign(extracted_.devices.size(), false);
        for (std::size_t d = 0; d < extracted_.devices.size(); ++d) {
            const auto& nets = extracted_.devices[d].nets;
            std::set<int> open;
            for (int n : nets)
                if (map_[static_cast<std::size_t>(n)] == unset) open.insert(n);
            pending_[d] = static_cast<int>(open.size());
            if (pending_[d] == 0) decide(d);
        }
        search();
    }

    bool found() const { return found_; }
    bool stopped() const { return stopped_; }
    long steps() const { return steps_; }
    const std::vector<int>& best_map() const { return best_map_; }

private:
    void decide(std::size_t d) {
        ++decided_;
        auto entry = remaining_.find(key_of(extracted_.devices[d], map_));
        if (entry != remaining_.end() && entry->second > 0) {
            --entry->second;
            matched_now_[d] = true;
            ++matched_;
        }
    }

    void undecide(std::size_t d) {
        --decided_;
        if (!matched_now_[d]) return;
        ++remaining_[key_of(extracted_.devices[d], map_)];
        matched_now_[d] = false;
        --matched_;
    }

    void assign(std::size_t net, int plain_net) {
        map_[net] = plain_net;
        if (plain_net >= 0) used_[static_cast<std::size_t>(plain_net)] = true;
        --unset_left_;
        for (int d : extracted_.devices_of_net[net])
            if (--pending_[static_cast<std::size_t>(d)] == 0) decide(static_cast<std::size_t>(d));
    }

    void undo(std::size_t net) {
        const auto& devices = extracted_.devices_of_net[net];
        for (auto d = devices.rbegin(); d != devices.rend(); ++d) {
            auto device = static_cast<std::size_t>(*d);
            if (pending_[device] == 0) undecide(device);
            ++pending_[device];
        }
        if (map_[net] >= 0) used_[static_cast<std::size_t>(map_[net])] = false;
        map_[net] = unset;
        ++unset_left_;
    }

    std::size_t next_net() const {
        std::size_t chosen = 0;
        long best = -1;
        for (std::size_t n = 0; n < map_.size(); ++n) {
            if (map_[n] != unset) continue;
            long closing = 0;
            for (int d : extracted_.devices_of_net[n]) closing += pending_[static_cast<std::size_t>(d)] == 1;
            long score = closing * 100000 + static_cast<long>(extracted_.devices_of_net[n].size());
            if (score > best) {
                best = score;
                chosen = n;
            }
        }
        return chosen;
    }

    void search() {
        if (found_ || stopped_) return;
        if (++steps_ > search_budget) {
            stopped_ = true;
            return;
        }
        if (complete_only_ && matched_ != decided_) return;
        long reachable = static_cast<long>(matched_ + extracted_.devices.size() - decided_);
        if (reachable <= best_) return;
        if (unset_left_ == 0) {
            best_ = static_cast<long>(matched_);
            best_map_ = map_;
            found_ = matched_ == extracted_.devices.size() && matched_ == plain_.devices.size();
            return;
        }

        auto net = next_net();
        bool same_colour_only = complete_only_;
        struct Candidate {
            long gain, misses;
            bool other_colour;
            int plain_net;
        };
        std::vector<Candidate> candidates;
        for (std::size_t p = 0; p < plain_.net_names.size(); ++p) {
            if (used_[p] || plain_.fixed[p]) continue;
            bool other_colour = colours_.nets[0][net] != colours_.nets[1][p];
            if (same_colour_only && other_colour) continue;
            auto matched = matched_, decided = decided_;
            assign(net, static_cast<int>(p));
            long gain = static_cast<long>(matched_ - matched);
            long misses = static_cast<long>(decided_ - decided) - gain;
            undo(net);
            candidates.push_back({gain, misses, other_colour, static_cast<int>(p)});
        }
        std::stable_sort(candidates.begin(), candidates.end(), [](const Candidate& a, const Candidate& b) {
            return std::make_tuple(-a.gain, a.misses, a.other_colour) < std::make_tuple(-b.gain, b.misses, b.other_colour);
        });
        if (!complete_only_) candidates.push_back({0, 0, true, no_net});

        for (const auto& candidate : candidates) {
            assign(net, candidate.plain_net);
            search();
            undo(net);
            if (found_ || stopped_) return;
        }
    }

    const Side& extracted_;
    const Side& plain_;
    const Colours& colours_;
    bool complete_only_;

    std::vector<int> map_;
    std::vector<bool> used_;
    std::vector<int> pending_;
    std::vector<bool> matched_now_;
    std::map<Key, int> remaining_;
    std::size_t decided_ = 0, matched_ = 0;
    int unset_left_ = 0;

    long steps_ = 0;
    bool stopped_ = false, found_ = false;
    long best_ = -1;
    std::vector<int> best_map_;
};

std::string microns(long long steps) { return fmt::format("{:g}", static_cast<double>(steps) / steps_per_micron); }

// The messages of one mapping, each unmatched device beside its nearest counterpart
class Report {
public:
    Report(const std::string& cell, const Side& extracted, const Side& plain, const std::vector<int>& map)
        : cell_(cell), extracted_(extracted), plain_(plain), map_(map) {}

    std::size_t write(std::vector<std::string>& messages) {
        // identical fingers pair from the plain side's end, so the first one is named
        std::map<Key, std::vector<std::size_t>> waiting;
        auto plain_map = identity(plain_.net_names.size());
        for (std::size_t p = 0; p < plain_.devices.size(); ++p) waiting[key_of(plain_.devices[p], plain_map)].push_back(p);
        std::vector<std::size_t> lone_extracted;
        for (std::size_t e = 0; e < extracted_.devices.size(); ++e) {
            auto entry = waiting.find(key_of(extracted_.devices[e], map_));
            if (entry != waiting.end() && !entry->second.empty())
                entry->second.pop_back();
            else
                lone_extracted.push_back(e);
        }
        std::vector<std::size_t> lone_plain;
        for (const auto& [key, devices] : waiting) lone_plain.insert(lone_plain.end(), devices.begin(), devices.end());
        std::sort(lone_plain.begin(), lone_plain.end());

        // nearest pairs, most alike first
        std::vector<std::tuple<int, std::size_t, std::size_t>> pairs;
        for (std::size_t i = 0; i < lone_extracted.size(); ++i)
            for (std::size_t j = 0; j < lone_plain.size(); ++j)
                pairs.emplace_back(-likeness(lone_extracted[i], lone_plain[j]), i, j);
        std::sort(pairs.begin(), pairs.end());
        std::vector<std::size_t> partner(lone_extracted.size(), lone_plain.size());
        std::vector<bool> taken(lone_plain.size(), false);
        for (const auto& [score, i, j] : pairs) {
            if (partner[i] != lone_plain.size() || taken[j]) continue;
            partner[i] = j;
            taken[j] = true;
        }

        for (std::size_t i = 0; i < lone_extracted.size(); ++i) {
            if (partner[i] != lone_plain.size())
                compare(lone_extracted[i], lone_plain[partner[i]], messages);
            else
                messages.push_back(fmt::format("{}: extracted {} has no counterpart in the plain netlist",
                                               cell_, describe_extracted(lone_extracted[i], true)));
        }
        for (std::size_t j = 0; j < lone_plain.size(); ++j)
            if (!taken[j])
                messages.push_back(fmt::format("{}: plain {} has no counterpart in the extraction", cell_,
                                               describe_plain(lone_plain[j], true)));
        return extracted_.devices.size() - lone_extracted.size();
    }

private:
    int mapped(int net) const { return map_[static_cast<std::size_t>(net)]; }

    std::multiset<int> extracted_diffusion(const Transistor& device) const {
        return {mapped(device.nets[drain]), mapped(device.nets[source])};
    }

    static std::multiset<int> plain_diffusion(const Transistor& device) {
        return {device.nets[drain], device.nets[source]};
    }

    int likeness(std::size_t e, std::size_t p) const {
        const auto& ours = extracted_.devices[e];
        const auto& theirs = plain_.devices[p];
        int score = (ours.flavour == theirs.flavour) + (ours.width == theirs.width) + (ours.length == theirs.length) +
                    (mapped(ours.nets[gate]) == theirs.nets[gate]) + (mapped(ours.nets[bulk]) == theirs.nets[bulk]);
        auto diffusion = plain_diffusion(theirs);
        for (int net : extracted_diffusion(ours)) {
            auto found = diffusion.find(net);
            if (found == diffusion.end()) continue;
            ++score;
            diffusion.erase(found);
        }
        return score;
    }

    // An extracted net by its own name, and by the plain one where that differs
    std::string extracted_net(int net) const {
        const auto& name = extracted_.net_names[static_cast<std::size_t>(net)];
        int plain_net = mapped(net);
        if (plain_net < 0 || plain_.net_names[static_cast<std::size_t>(plain_net)] == name) return name;
        return fmt::format("{} (plain {})", name, plain_.net_names[static_cast<std::size_t>(plain_net)]);
    }

    std::string plain_net(int net) const { return plain_.net_names[static_cast<std::size_t>(net)]; }

    std::string describe_extracted(std::size_t e, bool sizes) const {
        const auto& device = extracted_.devices[e];
        return fmt::format("{} ({}, gate {}{})", device.name, device.flavour, extracted_net(device.nets[gate]),
                           sizes ? fmt::format(", w = {} um, l = {} um", microns(device.width), microns(device.length)) : "");
    }

    std::string describe_plain(std::size_t p, bool sizes) const {
        const auto& device = plain_.devices[p];
        return fmt::format("{} ({}, gate {}{})", device.name, device.flavour, plain_net(device.nets[gate]),
                           sizes ? fmt::format(", w = {} um, l = {} um", microns(device.width), microns(device.length)) : "");
    }

    void compare(std::size_t e, std::size_t p, std::vector<std::string>& messages) const {
        const auto& ours = extracted_.devices[e];
        const auto& theirs = plain_.devices[p];
        auto say = [&](const std::string& what, const std::string& our_value, const std::string& their_value) {
            messages.push_back(fmt::format("{}: extracted {} has {}{} where plain {} has {}{}", cell_,
                                           describe_extracted(e, false), what, our_value, theirs.name, what, their_value));
        };

        if (ours.flavour != theirs.flavour) say("flavour ", ours.flavour, theirs.flavour);
        if (ours.width != theirs.width) say("w = ", microns(ours.width) + " um", microns(theirs.width) + " um");
        if (ours.length != theirs.length) say("l = ", microns(ours.length) + " um", microns(theirs.length) + " um");
        if (mapped(ours.nets[gate]) != theirs.nets[gate])
            say("gate ", extracted_net(ours.nets[gate]), plain_net(theirs.nets[gate]));
        if (extracted_diffusion(ours) != plain_diffusion(theirs))
            say("drain and source ", extracted_net(ours.nets[drain]) + " and " + extracted_net(ours.nets[source]),
                plain_net(theirs.nets[drain]) + " and " + plain_net(theirs.nets[source]));
        if (mapped(ours.nets[bulk]) != theirs.nets[bulk])
            say("bulk ", extracted_net(ours.nets[bulk]), plain_net(theirs.nets[bulk]));
    }

    const std::string& cell_;
    const Side& extracted_;
    const Side& plain_;
    const std::vector<int>& map_;
};

}  // namespace

DeviceMatch match_devices(const Subckt& extracted, const Subckt& plain) {
    DeviceMatch result;
    const auto& cell = plain.name;

    // ports by name
    std::set<std::string> our_ports(extracted.ports.begin(), extracted.ports.end());
    std::set<std::string> plain_ports(plain.ports.begin(), plain.ports.end());
    std::set<std::string> common;
    for (const auto& port : plain_ports) {
        if (our_ports.count(port)) common.insert(port);
        else result.messages.push_back(fmt::format("{}: plain port {} is not a port of the extraction", cell, port));
    }
    for (const auto& port : our_ports)
        if (!plain_ports.count(port))
            result.messages.push_back(fmt::format("{}: extracted port {} is not a port of the plain subcircuit", cell, port));

    auto ours = read_side(extracted, common);
    auto theirs = read_side(plain, common);
    result.extracted = ours.devices.size();
    result.plain = theirs.devices.size();
    if (result.extracted != result.plain)
        result.messages.push_back(fmt::format("{}: the extraction has {} transistors where the plain netlist has {}", cell,
                                              result.extracted, result.plain));

    // a complete match keeps every colour class equal on both sides
    auto colours = refine(ours, theirs);
    if (result.messages.empty() && balanced(colours)) {
        NetSearch complete(ours, theirs, colours, true);
        complete.run();
        if (complete.found()) {
            result.matched = result.extracted;
            return result;
        }
    }

    // otherwise the mapping that matches the most devices
    NetSearch best(ours, theirs, colours, false);
    best.run();
    if (best.stopped())
        result.messages.push_back(fmt::format("{}: the net search stopped after {} steps, so a better mapping than the "
                                              "one reported here may exist", cell, best.steps() - 1));
    result.matched = Report(cell, ours, theirs, best.best_map()).write(result.messages);
    if (result.messages.empty())
        throw std::logic_error(fmt::format("{}: the extraction check found no complete match and no difference", cell));
    return result;
}

}  // namespace idle_nadir
