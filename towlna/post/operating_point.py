"""Post script of the plain-deck benches: the run's operating point must converge by itself."""

from towlna.post import check_run

if __name__ == "__main__":
    check_run()
