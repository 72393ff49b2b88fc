# davgate design failures

Each note gives what failed, its cause and the fix, in the order met.

