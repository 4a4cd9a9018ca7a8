from ulholdcontour.session import Session


class Recorder:
    def __init__(self):
        self.commands = []

    def exec_command(self, text):
        self.commands.append(text)


def bare_session():
    session = object.__new__(Session)
    session.spice = Recorder()
    session.values = {}
    return session


def test_only_changed_parameters_are_altered():
    session = bare_session()
    session._alter({"d_t1": 1e-9, "cload": 1e-15})
    session._alter({"d_t1": 2e-9, "cload": 1e-15})
    assert session.spice.commands == ["alterparam d_t1=1e-09", "alterparam cload=1e-15",
                                      "alterparam d_t1=2e-09"]


def test_a_change_below_the_printed_digits_is_not_sent_again():
    # the deck and the cache key see nine digits, so the circuit sees the same value
    session = bare_session()
    session._alter({"ic0": 0.5})
    session._alter({"ic0": 0.5 + 1e-12})
    session._alter({"ic0": 0.5000001})
    assert session.spice.commands == ["alterparam ic0=0.5", "alterparam ic0=0.5000001"]
