# ======================================================================
# mk/bringup.mk  Bring-up library for the register port
# ======================================================================

BRINGUP_CXX     ?= g++
BRINGUP_FLAGS   := -O2 -fPIC -shared -Wall -Wextra -Werror
BRINGUP_SOURCES := bringup/dll_bringup.c bringup/dll_bringup.h
BRINGUP_LIB     := build/bringup/libdll_bringup.so

bringup: $(BRINGUP_LIB)

# g++ compiles the C source as C++, which keeps it free of C-only constructs
$(BRINGUP_LIB): $(BRINGUP_SOURCES)
	mkdir -p build/bringup
	$(BRINGUP_CXX) $(BRINGUP_FLAGS) -o $@ bringup/dll_bringup.c
