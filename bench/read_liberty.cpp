// read-liberty-bench: read one Liberty file and print what it holds
#include "liberty/reader.h"

#include <fmt/format.h>

#include <chrono>
#include <cstddef>
#include <exception>

namespace {

std::size_t group_count(const idle_nadir::liberty::Group& group) {
    std::size_t count = 1;
    for (const auto& child : group.groups) count += group_count(child);
    return count;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        fmt::print(stderr, "usage: read-liberty-bench FILE\n");
        return 2;
    }

    try {
        auto start = std::chrono::steady_clock::now();
        auto library = idle_nadir::liberty::read_liberty(argv[1]);
        std::chrono::duration<double> seconds = std::chrono::steady_clock::now() - start;

        fmt::print("groups {}\n", group_count(library));
        fmt::print("cells {}\n", library.groups_of("cell").size());
        fmt::print("read_seconds {:.4f}\n", seconds.count());
    } catch (const std::exception& error) {
        fmt::print(stderr, "{}\n", error.what());
        return 1;
    }
    return 0;
}
