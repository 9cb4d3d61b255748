// meas: figures from ngspice wrdata tables
#include "measure.hpp"
#include "table.hpp"

#include <cstdio>
#include <functional>
#include <iostream>

namespace {

struct Command {
    const char* name;
    const char* usage;
    std::set<std::string> valued;
    std::set<std::string> flags;
    std::function<meas::Figures(const meas::Options&)> run;
};

const std::vector<Command>& commands()
{
    static const std::vector<Command> list = {
        {"edges", "FILE --col NAME --level V [--fall] [--from T] [--to T]",
         {"col", "level", "from", "to"}, {"fall"}, meas::edges},
        {"phase", "FILE --ref NAME --div NAME --level V [--last N] [--tol PS]",
         {"ref", "div", "level", "last", "tol"}, {}, meas::phase},
        {"settle", "FILE --col NAME --t0 T --tol V [--final V] [--mean T] [--to T]",
         {"col", "t0", "tol", "final", "mean", "to"}, {}, meas::settle},
        {"spur", "FILE --col NAME --level V --fm HZ [--from T] [--to T]",
         {"col", "level", "fm", "from", "to"}, {}, meas::spur},
        {"power", "FILE --v NAME --i NAME [--from T] [--to T]",
         {"v", "i", "from", "to"}, {}, meas::power},
        {"bands", "FILE [--low MHZ] [--high MHZ]",
         {"low", "high"}, {}, meas::bands},
        {"tdc", "FILE --spacing-ps S --cover-ps C --stages M",
         {"spacing-ps", "cover-ps", "stages"}, {}, meas::tdc},
        {"vernier", "FILE --cover-ps C --stages M",
         {"cover-ps", "stages"}, {}, meas::vernier},
        {"monotonic", "FILE --x NAME --y NAME [--max-jump V]",
         {"x", "y", "max-jump"}, {}, meas::monotonic},
        {"worst", "FILE --col NAME (--max | --min)",
         {"col"}, {"max", "min"}, meas::worst},
        {"count", "FILE --clock NAME --gate NAME --level V [--from T] [--to T]",
         {"clock", "gate", "level", "from", "to"}, {}, meas::count},
        {"word", "FILE --bits MSB,...,LSB --level V --at T",
         {"bits", "level", "at"}, {}, meas::word},
    };
    return list;
}

void usage()
{
    std::cerr << "usage:\n";
    for (const Command& command : commands())
        std::cerr << "  meas " << command.name << " " << command.usage << "\n";
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << "meas: no subcommand\n";
        usage();
        return 2;
    }
    const std::string name = argv[1];
    if (name == "-h" || name == "--help") {
        usage();
        return 0;
    }

    for (const Command& command : commands()) {
        if (name != command.name)
            continue;

        // Figures are all computed before any is printed, so a fault never leaves half a result.
        meas::Figures figures;
        try {
            const meas::Options options(std::vector<std::string>(argv + 2, argv + argc), command.valued,
                                        command.flags);
            figures = command.run(options);
        } catch (const meas::Failure& failure) {
            std::cerr << "meas: " << failure.what() << "\n";
            return 2;
        }

        for (const meas::Figure& figure : figures) {
            if (figure.count)
                std::printf("%s = %lld\n", figure.name.c_str(), static_cast<long long>(figure.value));
            else
                std::printf("%s = %.12g\n", figure.name.c_str(), figure.value);
        }
        return std::fflush(stdout) == 0 ? 0 : 1;
    }

    std::cerr << "meas: unknown subcommand '" << name << "'\n";
    usage();
    return 2;
}
