* REFERENCE KICKS
* Each kick moves the reference's phase over 20 ps in the middle of a low half period.
Bkick kick 0 v = {kick1}*(0.5+0.5*tanh((time-{tkick1})/20p)) + {kick2}*(0.5+0.5*tanh((time-{tkick2})/20p))
+ + {kick3}*(0.5+0.5*tanh((time-{tkick3})/20p)) + {kick4}*(0.5+0.5*tanh((time-{tkick4})/20p))
+ + {kick5}*(0.5+0.5*tanh((time-{tkick5})/20p)) + {kick6}*(0.5+0.5*tanh((time-{tkick6})/20p))
