// codelock_model: figures, replay and runs of the loop model
#include "figures.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    try {
        return codelock::run_command(std::vector<std::string>(argv + 1, argv + argc), std::cout);
    } catch (const std::exception& error) {
        std::cerr << "codelock_model: " << error.what() << "\n";
        return 1;
    }
}
