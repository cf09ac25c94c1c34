# Read bitline still moving after the wordline falls

The level runs showed RBL falling a further 3 to 7 mV between RWL crossing half supply and SAE starting to rise at ff_hot. A read wordline driver with three times the pulldown width was tried and changed nothing (a one at ff_hot still moved 6.6 mV in a seven-cycle macro run).

The cause is not conduction through a slow wordline edge. The falling RWL couples onto RBL through the gate-to-drain overlap of the selected read device, about 3 mV for a zero, and a one adds the last of its discharge while the read device turns off. The driver was left as it was. A zero moves by under 5 mV, which is the level run's own row, and a one moves away from the reference, which the trim rule already sees because it samples RBL just before SAE.
